pyrwake power: supply and reference pins converting at 2 MS/s
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* four conversions after the first DRDY, a full-scale sine at the input
.param tclk = {1/48e6}
.param tfirst = {10n + 2*tclk}
.param ten = {tfirst - tclk/4}
.param fin = {29/64*2e6}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
vip vip_src 0 sin(0.5 0.47 {fin})
vin vin_src 0 sin(0.5 -0.47 {fin})

* supply voltages as nodes, for the sums in .control
vsense_vdd vsense_vdd 0 {vdd}
vsense_vddd vsense_vddd 0 {vddd}
vsense_vref vsense_vref 0 {vref}

.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12
.control
set num_threads=1
save vdda_src#branch vddd_src#branch vrefp_src#branch vsense_vdd vsense_vddd vsense_vref
tran 1n 3.48u
rusage everything
* four conversions from the first DRDY (1468.3 ns to 3468.3 ns)
meas tran vdda_avg avg i(vdda_src) from=1468.3n to=3468.3n
meas tran vddd_avg avg i(vddd_src) from=1468.3n to=3468.3n
meas tran vrefp_avg avg i(vrefp_src) from=1468.3n to=3468.3n
meas tran vdd_level find v(vsense_vdd) at=1468.3n
meas tran vddd_level find v(vsense_vddd) at=1468.3n
meas tran vref_level find v(vsense_vref) at=1468.3n
let analog = -vdda_avg * vdd_level * 1e6
let controller = -vddd_avg * vddd_level * 1e6
let reference = -vrefp_avg * vref_level * 1e6
let pins = analog + controller + reference
echo "analog_uw = $&analog"
echo "controller_pins_uw = $&controller"
echo "reference_uw = $&reference"
echo "pins_uw = $&pins"
.endc
.end
