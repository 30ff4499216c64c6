pyrwake cmloop: preamp common-mode loop gain and cross-mode gains
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12

vdda vdda 0 {vdd}

* bias, references and trim from trim_bias itself, the trim at mid-scale
iibias vdda ibias {ibias}
ven en 0 {vdd}
vlow low 0 0
xbias ibias en low low low vdda vdda vdda vdda outp outn vbn vbp vcmo vcmi boost vdda 0 trim_bias

* inputs at vcmi
vid id 0 0 ac 0
vic ic vcmi 0 ac 0
einp inp ic id 0 0.5
einn inn ic id 0 -0.5

* switches held, phi low and then high, eq and pre low, latch in reset
veq eqs 0 0
vsel sel 0 0
bphi phi 0 v={vdd}*v(sel)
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

* loop gain in each held phase, cc across the fixed capacitors (phi low) and on the references (phi high)
let pmmin = 1000
let phases = 0
foreach state 0 1
  alter vsel dc = $state
  alter choldp = 1e-18
  alter choldn = 1e-18
  alter @iinject[acmag] = 1
  ac dec 20 1k 10g
  let vfree = v(xcomp.xpre.gate)
  set freeplot = $curplot
  alter choldp = 1
  alter choldn = 1
  ac dec 20 1k 10g
  let tloop = v(xcomp.xpre.gate) / {$freeplot}.vfree - 1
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
    echo "pm_phi$state = $&pm"
    let phases = phases + 1
    if pm < pmmin
      let pmmin = pm
    end
  end
end
if phases = 2
  echo "pm_deg = $&pmmin"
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
