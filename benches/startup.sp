pyrwake startup: enable from power-down with the top plates at 0 V, preamp output common mode and VCMI
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* EN rises just before a clock edge; PRE ends 14 clocks later and the trim search runs after it
* the record ends before the first conversion, which starts about 0.94 us after EN
.param tclk = {1/48e6}
.param tfirst = {10n + 2*tclk}
.param ten = {tfirst - tclk/4}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
vip vip_src 0 0.5
vin vin_src 0 0.5

.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en clk xdut.pre xdut.eq xdut.outp xdut.outn xdut.vcmi xdut.vcmo xdut.topp xdut.topn
tran 0.5n 0.93u
rusage everything
linearize
wrdata startup.txt en clk xdut.pre xdut.eq xdut.outp xdut.outn xdut.vcmi xdut.vcmo xdut.topp xdut.topn
.endc
.end
