pyrwake pd: powered-down current after a wake, analog pins and logic apart
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* EN falls in the trim search, the clock stops, and the currents are averaged once the macro has settled
.param tclk = {1/48e6}
.param tfirst = {10n + 2*tclk}
.param ten = {tfirst - tclk/4}
.param toff = {tfirst + 30.5*tclk}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk} 33)
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd} {toff} {vddd} {toff+200p} 0)
vip vip_src 0 0.9
vin vin_src 0 0.1

.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12
.control
set num_threads=1
save vdda_src#branch vddd_src#branch vrefp_src#branch
tran 1n 2.31u
rusage everything
* two windows, 400 to 600 ns and 1400 to 1600 ns after EN falls (EN falls at 687.1 ns)
meas tran vdda_early avg i(vdda_src) from=1087n to=1287n
meas tran vddd_early avg i(vddd_src) from=1087n to=1287n
meas tran vrefp_early avg i(vrefp_src) from=1087n to=1287n
meas tran vdda_avg avg i(vdda_src) from=2087n to=2287n
meas tran vddd_avg avg i(vddd_src) from=2087n to=2287n
meas tran vrefp_avg avg i(vrefp_src) from=2087n to=2287n
let idd_early = -(vdda_early + vrefp_early) * 1e6
let logic_early = -vddd_early * 1e6
let idd = -(vdda_avg + vrefp_avg) * 1e6
let logic = -vddd_avg * 1e6
echo "early window: idd $&idd_early uA, logic $&logic_early uA"
echo "late window: idd $&idd uA, logic $&logic uA"
* the figures stand only if the two windows agree within 5 % and 10 nA, so the currents have settled
let idd_gap = abs(idd - idd_early)
let logic_gap = abs(logic - logic_early)
if idd_gap < 0.05 * abs(idd) + 0.01
  if logic_gap < 0.05 * abs(logic) + 0.01
    echo "idd_ua = $&idd"
    echo "logic_leak_ua = $&logic"
  else
    echo "logic leakage has not settled"
  end
else
  echo "idd has not settled"
end
.endc
.end
