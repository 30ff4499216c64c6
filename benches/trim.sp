pyrwake trim: comparator offset before and after the controller's own trim search, from power-down
.include spice/bootstrap.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice

* the controller wakes, pre-charges and searches the trim code with the inputs shorted; then two conversions
* run against a bench DAC of +-20 mV on the top-plate capacitance: the first with the trim held at its zero
* level (before), the second with the code found (after)
.param tclk = {1/48e6}
.param tfirst = {10n + 2*tclk}
.param ten = {tfirst - tclk/4}
.param thold = {tfirst + 42.7*tclk}
.param trelease = {tfirst + 67.7*tclk}
.param span = 0.02

* supplies, bias and logic edges
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vbench vbench 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
vhold hold_src 0 pwl(0 0 {thold} 0 {thold+200p} {vddd} {trelease} {vddd} {trelease+200p} 0)
gibias vbench ibias en_src 0 {ibias/vddd}
xbclk clk clk_src vbench 0 sg13g2_buf_4
xben en en_src vbench 0 sg13g2_buf_4

* comparator, trim and bias, top-plate reset
xcmp topp topn q qb eq phi boost strb vbp vcmo vbn vdda 0 outp outn comparator
xbias ibias en pre search trim4 trim3 trim2 trim1 trim0 outp outn vbn vbp vcmo vcmi boost vdda 0 trim_bias
xbst vcmi vgt toprst vdda 0 bootstrap
xtopp topp vgt vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtopn topn vgt vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top-plate capacitance of the array, its bottom plates on the bench DAC
xcp topp botp cap_cmim w=36.48u l=36.48u
xcn topn botn cap_cmim w=36.48u l=36.48u
xwp topp 0 cparasitic c=60f
xwn topn 0 cparasitic c=60f
* linear in the bit levels, so each step follows the bridge's 100 ps edge; a u() step stopped 2 of 40
* samples with "timestep too small"
bdac dac 0 v = {span} * (2 * (v(bd9)*512 + v(bd8)*256 + v(bd7)*128 + v(bd6)*64 + v(bd5)*32
+ + v(bd4)*16 + v(bd3)*8 + v(bd2)*4 + v(bd1)*2 + v(bd0)) / {vddd} - 1024) / 1024
bbotp botp 0 v = 0.5 + v(dac)/2
bbotn botn 0 v = 0.5 - v(dac)/2

* controller; its outputs reach the blocks through bridges with 100 ps edges, and the latch keeps its kit
* cell loads
xiq q_core q vdda 0 sg13g2_buf_1
xiqb qb_load qb vdda 0 sg13g2_buf_1
aclkin [clk en_src q_core hold_src] [dclk den dq dhold] ctrl_in
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
actrl [dclk den dq dhold]
+ [dtoprst deqb dpre dstrb dsearch dtrim4b dtrim3 dtrim2 dtrim1 dtrim0
+ dd9b dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dfound4 dfound3 dfound2 dfound1 dfound0] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"] delay=1e-12
actlout [dtoprst dpre dstrb dsearch dtrim3 dtrim2 dtrim1 dtrim0
+ dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dfound4 dfound3 dfound2 dfound1 dfound0]
+ [toprst pre strb search trim3 trim2 trim1 trim0
+ bd8 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0 found4 found3 found2 found1 found0] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p)
* outputs that reset high arrive inverted and leave through an inverting bridge
actloutb [deqb dtrim4b dd9b] [eq trim4 bd9] ctrl_outb
.model ctrl_outb dac_bridge(out_low={vddd} out_high=0 out_undef={vddd} t_rise=100p t_fall=100p)
xphi phi clk en_src vdda 0 sg13g2_and2_2

* abstol 1e-11: two of 120 samples at ss stopped with "timestep too small" at the default
* chgtol 1e-14, the simulator's default, in place of the 1e-13 of the other decks: at 1e-13 the step control
* missed the few-fF nodes of the latch and of the phase generator, and 1 to 4 of 120 runs stopped on a clock
* edge with "timestep too small"
.option method=gear reltol=1e-3 chgtol=1e-14 rshunt=1e12 abstol=1e-11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hold_src strb q topp topn found4 found3 found2 found1 found0
tran 1n 1.97u
rusage everything
linearize
wrdata trim.txt hold_src strb q topp topn found4 found3 found2 found1 found0
.endc
.end
