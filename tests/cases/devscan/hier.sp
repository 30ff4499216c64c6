hierarchy of two subcircuit levels below the macro instance
.include hier_cells.spice
.param vdd=1.2

vdd vdd 0 {vdd}
bin inp 0 v = {vdd/2} + 0.1*sin(2*pi*1e6*time)
xdut inp inn out vdd 0 top ; the macro
xbuf out inn load vdd 0 pair
aclk [out] [dout] bridge
.model bridge adc_bridge(in_low=0.6 in_high=0.6)

.control
save all
tran 1n 1u
.endc
.end
