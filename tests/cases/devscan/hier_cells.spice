* cells of hier.sp
.SUBCKT pair INP INN OUT VDD VSS
XTAIL tail bias VSS VSS sg13_lv_nmos W=2u L=1u ng=2
xinp OUT INP tail VSS
+ sg13_lv_nmos w=1u
+ l=0.13u ng=1
xload OUT OUT VDD VDD sg13_lv_pmos w = 1u l = 0.13u
xcap OUT VSS cap_cmim w=5u l=5u
rbias VDD bias 100k
cload OUT VSS 5f
.ends pair

.subckt top in1 in2 out vdda vss
* the second pair is driven by the first
xa in1 in2 mid vdda vss pair
xb mid in2 out vdda vss pair
xw out vss cparasitic c=5f
e1 out 0 vdda 0 0.5
.ends top
