* pyrwake: 10-bit 2 MS/s SAR ADC macro, analog blocks and controller

.subckt pyrwake VINP VINN VREFP VREFN IBIAS CLK EN
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDDA VDDD VSS

* sampling switches and top-plate reset
xbsp VINP vgp track VDDA VSS bootstrap
xbsn VINN vgn track VDDA VSS bootstrap
xbst vcmi vgt toprst VDDA VSS bootstrap

xdac VINP VINN vgp vgn vgt topp topn vcmi track d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 VREFP VREFN VDDA VSS cdac

xcmp topp topn q qb eq phi boost strb vbp vcmo vbn VDDA VSS outp outn comparator

xbias IBIAS en_analog pre search TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 outp outn vbn vbp vcmo vcmi boost VDDA VSS trim_bias

* wire loads between blocks
xwvcmi vcmi VSS cparasitic c=20f
xwvbn vbn VSS cparasitic c=10f
xwvbp vbp VSS cparasitic c=10f
xwvcmo vcmo VSS cparasitic c=10f
xwvgp vgp VSS cparasitic c=5f
xwvgn vgn VSS cparasitic c=5f
xwvgt vgt VSS cparasitic c=5f

* pin input cells
xiclk clk_core CLK VDDD VSS sg13g2_buf_2
xien en_core EN VDDD VSS sg13g2_buf_1
xienan en_analog EN VDDD VSS sg13g2_buf_2
xiq q_core q VDDD VSS sg13g2_buf_1
xiqb qb_load qb VDDD VSS sg13g2_buf_1

* CMFB phase: the clock, gated by EN
xophi phi clk_core en_core VDDD VSS sg13g2_and2_2

* controller, co-simulated with Icarus; its flops drive DOUT and DRDY through the output bridges
* one threshold at mid-supply: an unknown band between two thresholds gives Verilog two edges
aclkin [clk_core en_core q_core] [dclk den dq] ctrl_in
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
actrl [dclk den dq]
+ [dtrack dtoprst deq dpre dstrb dsearch
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddrdy] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pyrwake.vvp"] delay=1e-12
actlout [dtrack dtoprst deq dpre dstrb dsearch
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddrdy]
+ [ctrack ctoprst ceq cpre cstrb csearch
+ ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 cd9 cd8 cd7 cd6 cd5 cd4 cd3 cd2 cd1 cd0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=50p t_fall=50p)

* controller output cells driving the analog blocks; EQ, TRIM4 and D9 arrive inverted
xotrack track ctrack VDDD VSS sg13g2_buf_4
xotoprst toprst ctoprst VDDD VSS sg13g2_buf_2
xoeq eq ceq VDDD VSS sg13g2_inv_2
xopre pre cpre VDDD VSS sg13g2_buf_2
xostrb strb cstrb VDDD VSS sg13g2_buf_2
xosearch search csearch VDDD VSS sg13g2_buf_1
xotrim4 TRIM4 ctrim4 VDDD VSS sg13g2_inv_1
xotrim3 TRIM3 ctrim3 VDDD VSS sg13g2_buf_1
xotrim2 TRIM2 ctrim2 VDDD VSS sg13g2_buf_1
xotrim1 TRIM1 ctrim1 VDDD VSS sg13g2_buf_1
xotrim0 TRIM0 ctrim0 VDDD VSS sg13g2_buf_1
xod9 d9 cd9 VDDD VSS sg13g2_inv_1
xod8 d8 cd8 VDDD VSS sg13g2_buf_1
xod7 d7 cd7 VDDD VSS sg13g2_buf_1
xod6 d6 cd6 VDDD VSS sg13g2_buf_1
xod5 d5 cd5 VDDD VSS sg13g2_buf_1
xod4 d4 cd4 VDDD VSS sg13g2_buf_1
xod3 d3 cd3 VDDD VSS sg13g2_buf_1
xod2 d2 cd2 VDDD VSS sg13g2_buf_1
xod1 d1 cd1 VDDD VSS sg13g2_buf_1
xod0 d0 cd0 VDDD VSS sg13g2_buf_1

* wire loads of the control nets
xwtrack track VSS cparasitic c=10f
xwtoprst toprst VSS cparasitic c=5f
xweq eq VSS cparasitic c=5f
xwphi phi VSS cparasitic c=5f
xwpre pre VSS cparasitic c=5f
xwstrb strb VSS cparasitic c=5f
xwsearch search VSS cparasitic c=5f
xwboost boost VSS cparasitic c=10f
xwtrim4 TRIM4 VSS cparasitic c=5f
xwtrim3 TRIM3 VSS cparasitic c=5f
xwtrim2 TRIM2 VSS cparasitic c=5f
xwtrim1 TRIM1 VSS cparasitic c=5f
xwtrim0 TRIM0 VSS cparasitic c=5f
xwd9 d9 VSS cparasitic c=5f
xwd8 d8 VSS cparasitic c=5f
xwd7 d7 VSS cparasitic c=5f
xwd6 d6 VSS cparasitic c=5f
xwd5 d5 VSS cparasitic c=5f
xwd4 d4 VSS cparasitic c=5f
xwd3 d3 VSS cparasitic c=5f
xwd2 d2 VSS cparasitic c=5f
xwd1 d1 VSS cparasitic c=5f
xwd0 d0 VSS cparasitic c=5f

.ends pyrwake
