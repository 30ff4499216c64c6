.subckt trim_bias IBIAS EN PRE SEARCH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VBN VBP VCMO VCMI BOOST VDDA VSS

* Iu is an eighth of a rail finger's current (about 0.94 uA) times wtrim/2u.
.param wtrim=3.06u

* Parallel copies of one kit device are written once with m=N, which simulates as N devices in one
* evaluation. The kit scales the threshold and mobility mismatch with m, but draws the width and length
* mismatch once for all N, which overstates it. So m is used only on bias devices; the trim bit units,
* whose mismatch sets the trim steps, stay single devices.

* control complements
* minimum inverters, static loads
xien_bn en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xien_bp en_b EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xipre_bn pre_b PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xipre_bp pre_b PRE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference boost and preamp pre-charge, from pre until search rises
* The controller raises search 8.5 clocks into pre, so the boost ends about 60 ns before pre does.
* The preamp outputs are released with it, and the cm loop settles before the trim search starts.
* boost = nor(pre_b, search), 2x for the preamp's pre-charge gates
xbstn1 BOOST pre_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbstn2 BOOST SEARCH VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbstp1 bst_mid pre_b VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xbstp2 BOOST SEARCH bst_mid VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* boost_b, minimum, drives three small gates
xibstn boost_b BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibstp boost_b BOOST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* The boost fingers are switched at their gates. Switching their sources coupled each source step
* through cgs into vbn and kicked every tail on it, the preamp's and the vcmi buffer's among them.
* small transmission gate from vbn, so that opening it injects little charge into vbn
xbstgn vbn_boost BOOST VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbstgp vbn_boost boost_b VBN VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* turns the boost fingers off over about 20 ns
* A step in the vcmo buffer's tail kicked vcmo by 45 mV, and the cm loop took it in through cc.
xbstoff vbn_boost boost_b VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim complements
xitrim_b4n trim_b4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitrim_b4p trim_b4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xitrim_b3n trim_b3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitrim_b3p trim_b3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xitrim_b2n trim_b2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitrim_b2p trim_b2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xitrim_b1n trim_b1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitrim_b1p trim_b1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xitrim_b0n trim_b0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitrim_b0p trim_b0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ibias sink and tail bias
* opens the ibias path in power-down
xibsw IBIAS EN VBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* diode, 5 uA, the preamp tail is 8 fingers of this
xbn1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* second diode, 5 uA
xbn2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds vbn at 0 v in power-down
xbnoff VBN en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos bias rail
* Five vbn-diode copies in series make 1/5 of 5 uA. They track ibias better than one narrow device.
* A single copy, its drain at 0.7 v, raised vcmi by 60 mV through dibl.
* five such stacks, so that the rail settles under the trim source's gate; written as one stack with m=5
xprn0 pbias VBN rail_1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xprn1 rail_1 VBN rail_2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xprn2 rail_2 VBN rail_3 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xprn3 rail_3 VBN rail_4 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xprn4 rail_4 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
* rail diode, five 2u/2u fingers at 0.94 uA each
xprd pbias pbias VDDA VDDA sg13_lv_pmos w=10u l=2u ng=5 as=2.04p ad=1.7p ps=13.4u pd=10.72u
* holds the rail off in power-down
xproff pbias EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* load bias replica
* two vbn-diode copies in series, 2.5 uA
xvbpn0 VBP VBN vbp_mid VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvbpn1 vbp_mid VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The loads also carry the trim units' common-mode current, 16 units a side.
* two trim units, an eighth of that
xvbpt VBP trim_bias VSS VSS sg13_lv_nmos w=0.4u l=10u ng=2 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* 1/8 of one preamp load at 1/8 of its current
xvbpd VBP VBP VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A full-size copy runs during the boost to pull the load-gate node down at the wake.
* one preamp load, 20 uA
xvbpfd vbp_fast VBP VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
* eight copies of the replica's series pair, 20 uA
* The copy repeats the replica exactly, so that vbp keeps its value when the copy leaves.
* The pairs share one middle node. Switching only the lower devices slowed vcmi to 296 to 317 ns.
xvbpfn0 vbp_fast vbn_boost vbpf_mid VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xvbpfm0 vbpf_mid vbn_boost VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
* 16 trim units in unit fingers, eight times the replica's two
* They stay on, switched at no terminal, so that the trim line takes no kick when the boost ends.
xvbpft vbp_fast trim_bias VSS VSS sg13_lv_nmos w=3.2u l=10u ng=16 as=1.1p ad=1.1p ps=9u pd=9u
* joins the copy to vbp, 8u because at ss vbp sits near 0.45 v
xvbpfc vbp_fast BOOST VBP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* vbp to vdda in power-down
xvbpoff VBP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* decoupling, about 0.6 pF
xvbpcap VBP VSS cap_cmim w=20u l=20u

* vcmi reference
* 1 uA, copy of one rail finger
xcmisrc cmi_ref pbias VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/20 of one preamp input device at 1/20 of its current
xcmia cmi_ref cmi_ref cmi_res VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.3 v for the preamp tail drain
xcmir cmi_res VSS VSS rppd w=0.5u l=570u
xwcmiref cmi_ref VSS cparasitic c=5f

* vcmo reference
* divider switch, long for low leakage
xcmotop cmo_top en_b VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vdda/2 divider, 1 uA at 1.2 v
xcmor1 cmo_top cmo_ref VSS rhigh w=0.5u l=200u
xcmor2 cmo_ref cmo_bot VSS rhigh w=0.5u l=200u
* divider switch
xcmobot cmo_bot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwcmoref cmo_ref VSS cparasitic c=5f

* vcmi buffer
* moderate inversion
xviia vi_a cmi_ref vi_tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xviib vi_b VCMI vi_tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* static tail, 3 fingers of 5 uA, switched only by en
* A boost here left a shift of 2 mV and a slow kick, against the 1 mV that vcmi must settle to.
xvit vi_tail VBN vi_src VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
* stacks the tail's leakage in power-down, 2 mV at 15 uA
xvitsw vi_src EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* load diode
xvipa vi_a vi_a VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load diode
xvipb vi_b vi_b VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1x
xvipc vi_c vi_b VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror diode, long against dibl, wide for headroom in pre
xvinc vi_c vi_c VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four copies of the load diode, 30 uA
xviup0 VCMI vi_a VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
* four copies of the mirror diode
xvidn0 VCMI vi_c VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
* output devices off in power-down
xvioffa vi_a EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvioffb vi_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvioffc vi_c en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwvia vi_a VSS cparasitic c=3f
xwvib vi_b VSS cparasitic c=3f
xwvic vi_c VSS cparasitic c=3f

* discharges the top plates in power-down
xcmioff VCMI en_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* decoupling, about 2 pF
xcmicap VCMI VSS cap_cmim w=36.5u l=36.5u

* vcmo buffer
* weak inversion
xvoia vo_a cmo_ref vo_tail VSS sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xvoib vo_b VCMO vo_tail VSS sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* static tail, 3 fingers of 5 uA, switched only by en
* A boost here raised vo_tail by 50 mV when it ended, which cgs of xvoia carried onto cmo_ref,
* a 270 kohm node, and vcmo followed it by 45 mV.
xvot vo_tail VBN vo_src VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
* stacks the tail's leakage in power-down, 2 mV at 15 uA
xvotsw vo_src EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* load diode
xvopa vo_a vo_a VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load diode
xvopb vo_b vo_b VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1x
xvopc vo_c vo_b VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror diode, long against dibl, wide for headroom in pre
xvonc vo_c vo_c VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four copies of the load diode, 30 uA
xvoup0 VCMO vo_a VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
* four copies of the mirror diode
xvodn0 VCMO vo_c VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
* output devices off in power-down
xvooffa vo_a EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvooffb vo_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvooffc vo_c en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwvoa vo_a VSS cparasitic c=3f
xwvob vo_b VSS cparasitic c=3f
xwvoc vo_c VSS cparasitic c=3f

* vcmo to 0 v in power-down
xcmooff VCMO en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* decoupling, about 2 pF
xcmocap VCMO VSS cap_cmim w=36.5u l=36.5u

* trim unit bias
* thirty-two units' worth of current, set by wtrim, four fingers
xtrs trim_bias pbias VDDA VDDA sg13_lv_pmos w={4*wtrim} l=2u ng=4 as={wtrim*0.85u} ad={wtrim*0.68u} ps={5*wtrim+1.7u} pd={4*wtrim+1.36u}
* Thirty-two diode units settle the line within pre. With eight it took over 300 ns at ss.
* 32 unit copies, m=32
xtrd0 trim_bias trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=32
* units off in power-down
xtroff trim_bias en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim units, strong inversion
* every unit 0.18 uA, gate kept small for a fast bias line
* bit 4, 16 units
xu4_0 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_1 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_2 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_3 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_4 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_5 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_6 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_7 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_8 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_9 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_10 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_11 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_12 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_13 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_14 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu4_15 bit4 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* bit 3, 8 units
xu3_0 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_1 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_2 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_3 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_4 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_5 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_6 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu3_7 bit3 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* bit 2, 4 units
xu2_0 bit2 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu2_1 bit2 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu2_2 bit2 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu2_3 bit2 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* bit 1, 2 units
xu1_0 bit1 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xu1_1 bit1 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* bit 0, one unit
xu0_0 bit0 trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* constant unit
xuc OUTP trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* half-step unit
xuh half trim_bias VSS VSS sg13_lv_nmos w=0.2u l=10u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* steering
* sized for 16 units
xs4n OUTN TRIM4 bit4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs4p OUTP trim_b4 bit4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* sized for 8 units
xs3n OUTN TRIM3 bit3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3p OUTP trim_b3 bit3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* sized for 4 units
xs2n OUTN TRIM2 bit2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p OUTP trim_b2 bit2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sized for 2 units
xs1n OUTN TRIM1 bit1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1p OUTP trim_b1 bit1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sized for one unit
xs0n OUTN TRIM0 bit0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs0p OUTP trim_b0 bit0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* half step while searching
xshp OUTP SEARCH half VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xwpbias pbias VSS cparasitic c=5f
xwtrimbias trim_bias VSS cparasitic c=20f
xwvbpfast vbp_fast VSS cparasitic c=3f
xwvbnboost vbn_boost VSS cparasitic c=5f
xwcmires cmi_res VSS cparasitic c=3f
xwvitail vi_tail VSS cparasitic c=3f
xwvotail vo_tail VSS cparasitic c=5f
xwbit0 bit0 VSS cparasitic c=2f
xwbit1 bit1 VSS cparasitic c=3f
xwbit2 bit2 VSS cparasitic c=4f
xwbit3 bit3 VSS cparasitic c=5f
xwbit4 bit4 VSS cparasitic c=6f

.ends trim_bias
