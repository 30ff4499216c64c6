pyrwake cmloop: preamp common-mode loop gain and cross-mode gains
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12

vdda vdda 0 {vdd}

* bias near what trim_bias builds; the VBP replica's two trim-unit copies (about 0.4 uA) are left out
ibn vdda vbn 5u
xdn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp vbp 0 2.5u
xdp vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vcmo vcmo 0 0.6

* inputs at vcmi
vic ic 0 0.7 ac 0
vid id 0 0 ac 0
einp inp ic id 0 0.5
einn inn ic id 0 -0.5

* switches held with phi low, eq and pre low, latch in reset
veq eqs 0 0
vphi phi 0 0
vpre pre 0 0
vstrb strb 0 0
xcomp inp inn q qb eqs phi pre strb vbp vcmo vbn vdda 0 outp outn comparator

* The load-gate node holds only charge in operation. Its dc level comes from the value the
* switched capacitors settle to, vbp + (outp + outn)/2 - vcmo, through an inductor that is open
* above a few hertz. A 1e12 ohm resistor loses to device leakage and gmin on this node.
echarge charge 0 value={v(vbp) + (v(outp) + v(outn))/2 - v(vcmo)}
lcharge charge xcomp.xpre.gate 1e9

* The loop is broken at the load gates by a current injected there, read once with the
* outputs free and once with them held at ac ground: T = v(held)/v(free) - 1.
iinject 0 xcomp.xpre.gate dc 0 ac 0
choldp outp 0 1e-18
choldn outn 0 1e-18

.control
set num_threads=1

* loop gain
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let vfree = v(xcomp.xpre.gate)
alter choldp = 1
alter choldn = 1
ac dec 20 1k 10g
let tloop = v(xcomp.xpre.gate) / ac1.vfree - 1
let tmag = abs(tloop)
let tphase = 180 / pi * cph(tloop)

* first fall of the loop gain through 1, interpolated on log magnitude
let npoints = length(tmag)
let k = 0
let found = 0
while k < npoints - 1
  if found = 0
    if tmag[k] >= 1
      if tmag[k+1] < 1
        let a = ln(tmag[k])
        let b = ln(tmag[k+1])
        let frac = a / (a - b)
        let phasecross = tphase[k] + frac * (tphase[k+1] - tphase[k])
        let pm = 180 + phasecross
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo "pm_deg = $&pm"
end

* cross-mode gains
alter choldp = 1e-18
alter choldn = 1e-18
alter @iinject[acmag] = 0
alter @vic[acmag] = 1
ac lin 1 1k 1k
let acd = real(v(outp) - v(outn))
echo "acd = $&acd"
alter @vic[acmag] = 0
alter @vid[acmag] = 1
ac lin 1 1k 1k
let adc = real((v(outp) + v(outn)) / 2)
echo "adc = $&adc"
.endc
.end
