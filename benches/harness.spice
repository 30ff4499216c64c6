* bench surroundings of the macro: sources, edges and loads as the datasheet gives them
* the deck supplies the nodes vip_src, vin_src (input levels), en_src and clk_src (ideal logic levels)

* supplies through 0.5 ohm, bench cells on a supply of their own
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vddd_src vddd_s 0 {vddd}
rvddd vddd_s vddd 0.5
vbench_src vbench 0 {vddd}

* reference 1.0 V through 10 ohm, return to ground
vrefp_src vrefp_s 0 {vref}
rvrefp vrefp_s vrefp 10

* inputs through 50 ohm each side
rvinp vip_src vinp 50
rvinn vin_src vinn 50

* bias current, turned off with EN
gibias vbench ibias en_src 0 {ibias/vddd}

* clock and enable with real edges through kit buffers
xbclk clk clk_src vbench 0 sg13g2_buf_4
xben en en_src vbench 0 sg13g2_buf_4

xdut vinp vinn vrefp 0 ibias clk en
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy trim4 trim3 trim2 trim1 trim0
+ vdda vddd 0 pyrwake
