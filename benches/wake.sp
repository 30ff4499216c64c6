pyrwake wake: enable to first valid code, from power-down and after a short EN-low pulse
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* first wake with VINP near 1.0 V and VINN near 0 V (code 1018); EN falls in the last bit step of the second
* conversion and returns a clock later with a full-scale 29/64 fs sine already running
* the record holds two conversions after the second wake, so a first code out of tolerance is followed by one more
.param tclk = {1/48e6}
.param tfirst = {10n + 2*tclk}
.param ten = {tfirst - tclk/4}
.param toff = {tfirst + 90.5*tclk}
.param ton = {tfirst + 91.75*tclk}
.param fin = {29/64*2e6}
.param vdc = {((1018+0.5)/512-1)*vref}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd} {toff} {vddd} {toff+200p} 0 {ton} 0 {ton+200p} {vddd})
bip vip_src 0 v = {0.5 + vdc/2} + (time > {toff}) * (0.5*sin(2*pi*{fin}*(time - {toff})) - {vdc/2})
bin vin_src 0 v = {0.5 - vdc/2} - (time > {toff}) * (0.5*sin(2*pi*{fin}*(time - {toff})) - {vdc/2})

* chgtol 1e-14, the simulator's default: at 1e-13 the run at ss stopped with "timestep too small" at 3.89 us
.option method=gear reltol=1e-3 chgtol=1e-14 rshunt=1e12
* xtrtol chosen on figures, see doc/design_notes.md
.option xtrtol=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.toprst vinp vinn xdut.topp xdut.topn
+ trim4 trim3 trim2 trim1 trim0
tran 1n 3.95u
rusage everything
linearize
wrdata wake.txt en drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.toprst vinp vinn
+ trim4 trim3 trim2 trim1 trim0
+ xdut.topp xdut.topn
.endc
.end
