* div32: five static toggle stages, the DIVOUT buffer and the driver's window

.subckt div32 vdd vss en ck sq divout win

* clear
xclear_n clear en vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_p clear en vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_n run clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xrun_p run clear vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock into the first stage
xclock_bn clock_b1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
xclock_bp clock_b1 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xclock_n clock1 clock_b1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xclock_p clock1 clock_b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* stage 1, sized for 1.5 GHz at ss_hot
* Each stage is a transmission-gate master-slave flip-flop that takes its own
* q as data and toggles on the rising clock, so the chain counts down. While
* EN is low the NAND in the master and the NOR in the slave hold every q high.
* That is the count just after stage 5 has risen, so the first rising edge of
* sq comes 32 ck cycles after EN, once the oscillator has settled.
xpass_1n q1 clock_b1 master1 vss sg13_lv_nmos w=0.4u l=0.13u
xpass_1p q1 clock1 master1 vdd sg13_lv_pmos w=0.4u l=0.13u
xnand_1n1 master_out1 master1 nand_mid1 vss sg13_lv_nmos w=0.6u l=0.13u
xnand_1n2 nand_mid1 run vss vss sg13_lv_nmos w=0.6u l=0.13u
xnand_1p1 master_out1 master1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnand_1p2 master_out1 run vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xback_1n master_back1 master_out1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_1p master_back1 master_out1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_1n master_back1 clock1 master1 vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_1p master_back1 clock_b1 master1 vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_1n master_out1 clock1 slave1 vss sg13_lv_nmos w=0.4u l=0.13u
xtransfer_1p master_out1 clock_b1 slave1 vdd sg13_lv_pmos w=0.4u l=0.13u
xnor_1n1 q_b1 slave1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xnor_1n2 q_b1 clear vss vss sg13_lv_nmos w=0.4u l=0.13u
xnor_1p1 nor_mid1 clear vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xnor_1p2 q_b1 slave1 nor_mid1 vdd sg13_lv_pmos w=1.6u l=0.13u
xout_1n q1 q_b1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xout_1p q1 q_b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhold_1n q1 clock_b1 slave1 vss sg13_lv_nmos w=0.15u l=0.13u
xhold_1p q1 clock1 slave1 vdd sg13_lv_pmos w=0.15u l=0.13u

* stage 2, clocked by q1 and q_b1 as a ripple counter
xpass_2n q2 q_b1 master2 vss sg13_lv_nmos w=0.15u l=0.13u
xpass_2p q2 q1 master2 vdd sg13_lv_pmos w=0.15u l=0.13u
xnand_2n1 master_out2 master2 nand_mid2 vss sg13_lv_nmos w=0.3u l=0.13u
xnand_2n2 nand_mid2 run vss vss sg13_lv_nmos w=0.3u l=0.13u
xnand_2p1 master_out2 master2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnand_2p2 master_out2 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xback_2n master_back2 master_out2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_2p master_back2 master_out2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_2n master_back2 q1 master2 vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_2p master_back2 q_b1 master2 vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_2n master_out2 q1 slave2 vss sg13_lv_nmos w=0.15u l=0.13u
xtransfer_2p master_out2 q_b1 slave2 vdd sg13_lv_pmos w=0.15u l=0.13u
xnor_2n1 q_b2 slave2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_2n2 q_b2 clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_2p1 nor_mid2 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_2p2 q_b2 slave2 nor_mid2 vdd sg13_lv_pmos w=0.6u l=0.13u
xout_2n q2 q_b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xout_2p q2 q_b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_2n q2 q_b1 slave2 vss sg13_lv_nmos w=0.15u l=0.13u
xhold_2p q2 q1 slave2 vdd sg13_lv_pmos w=0.15u l=0.13u

* stage 3
xpass_3n q3 q_b2 master3 vss sg13_lv_nmos w=0.15u l=0.13u
xpass_3p q3 q2 master3 vdd sg13_lv_pmos w=0.15u l=0.13u
xnand_3n1 master_out3 master3 nand_mid3 vss sg13_lv_nmos w=0.3u l=0.13u
xnand_3n2 nand_mid3 run vss vss sg13_lv_nmos w=0.3u l=0.13u
xnand_3p1 master_out3 master3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnand_3p2 master_out3 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xback_3n master_back3 master_out3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_3p master_back3 master_out3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_3n master_back3 q2 master3 vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_3p master_back3 q_b2 master3 vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_3n master_out3 q2 slave3 vss sg13_lv_nmos w=0.15u l=0.13u
xtransfer_3p master_out3 q_b2 slave3 vdd sg13_lv_pmos w=0.15u l=0.13u
xnor_3n1 q_b3 slave3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_3n2 q_b3 clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_3p1 nor_mid3 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_3p2 q_b3 slave3 nor_mid3 vdd sg13_lv_pmos w=0.6u l=0.13u
xout_3n q3 q_b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xout_3p q3 q_b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_3n q3 q_b2 slave3 vss sg13_lv_nmos w=0.15u l=0.13u
xhold_3p q3 q2 slave3 vdd sg13_lv_pmos w=0.15u l=0.13u

* stage 4
xpass_4n q4 q_b3 master4 vss sg13_lv_nmos w=0.15u l=0.13u
xpass_4p q4 q3 master4 vdd sg13_lv_pmos w=0.15u l=0.13u
xnand_4n1 master_out4 master4 nand_mid4 vss sg13_lv_nmos w=0.3u l=0.13u
xnand_4n2 nand_mid4 run vss vss sg13_lv_nmos w=0.3u l=0.13u
xnand_4p1 master_out4 master4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnand_4p2 master_out4 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xback_4n master_back4 master_out4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_4p master_back4 master_out4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_4n master_back4 q3 master4 vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_4p master_back4 q_b3 master4 vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_4n master_out4 q3 slave4 vss sg13_lv_nmos w=0.15u l=0.13u
xtransfer_4p master_out4 q_b3 slave4 vdd sg13_lv_pmos w=0.15u l=0.13u
xnor_4n1 q_b4 slave4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_4n2 q_b4 clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_4p1 nor_mid4 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_4p2 q_b4 slave4 nor_mid4 vdd sg13_lv_pmos w=0.6u l=0.13u
xout_4n q4 q_b4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xout_4p q4 q_b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_4n q4 q_b3 slave4 vss sg13_lv_nmos w=0.15u l=0.13u
xhold_4p q4 q3 slave4 vdd sg13_lv_pmos w=0.15u l=0.13u

* stage 5
xpass_5n q5 q_b4 master5 vss sg13_lv_nmos w=0.15u l=0.13u
xpass_5p q5 q4 master5 vdd sg13_lv_pmos w=0.15u l=0.13u
xnand_5n1 master_out5 master5 nand_mid5 vss sg13_lv_nmos w=0.3u l=0.13u
xnand_5n2 nand_mid5 run vss vss sg13_lv_nmos w=0.3u l=0.13u
xnand_5p1 master_out5 master5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnand_5p2 master_out5 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xback_5n master_back5 master_out5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_5p master_back5 master_out5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_5n master_back5 q4 master5 vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_5p master_back5 q_b4 master5 vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_5n master_out5 q4 slave5 vss sg13_lv_nmos w=0.15u l=0.13u
xtransfer_5p master_out5 q_b4 slave5 vdd sg13_lv_pmos w=0.15u l=0.13u
xnor_5n1 q_b5 slave5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_5n2 q_b5 clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xnor_5p1 nor_mid5 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_5p2 q_b5 slave5 nor_mid5 vdd sg13_lv_pmos w=0.6u l=0.13u
xout_5n q5 q_b5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xout_5p q5 q_b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_5n q5 q_b4 slave5 vss sg13_lv_nmos w=0.15u l=0.13u
xhold_5p q5 q4 slave5 vdd sg13_lv_pmos w=0.15u l=0.13u

* square wave out
xsq_n sq q_b5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xsq_p sq q_b5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* DIVOUT buffer, taper of five into 2 pF
xbuffer_1n buffer1 q_b5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer_1p buffer1 q_b5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffer_2n buffer2 buffer1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xbuffer_2p buffer2 buffer1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xbuffer_3n divout buffer2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xbuffer_3p divout buffer2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12

* window latch
* win is set by count 4 (q5..q1 = 00100) and reset by count 27 (11011), so
* it opens five ck edges before the wrap and closes four after it. A ripple
* down-count only passes through odd counts on its way, so count 4 is never
* decoded by mistake. Count 27 also shows up briefly inside the 26 to 25 and
* 24 to 23 ripples, when the window is already closed. The latch is reset
* dominant and held reset while run is low.

* count taps
* One minimum inverter per stage net, so that the ripple to sq barely slows.
xtap_5n code5 q5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtap_5p code5 q5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtap_4n code4 q4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtap_4p code4 q4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtap_3n code3 q_b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtap_3p code3 q_b3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtap_2n code2 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtap_2p code2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtap_1n code1 q1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xtap_1p code1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* set decode, every code bit high
* Every tap drives one NAND and one NOR input of the same size, so the taps
* keep the ripple's order.
xset_hn1 set_high_b code5 set_hm1 vss sg13_lv_nmos w=0.3u l=0.13u
xset_hn2 set_hm1 code4 set_hm2 vss sg13_lv_nmos w=0.3u l=0.13u
xset_hn3 set_hm2 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xset_hp1 set_high_b code5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_hp2 set_high_b code4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_hp3 set_high_b code3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_ln1 set_low_b code2 set_lm1 vss sg13_lv_nmos w=0.3u l=0.13u
xset_ln2 set_lm1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xset_lp1 set_low_b code2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_lp2 set_low_b code1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_n1 set set_high_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xset_n2 set set_low_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xset_p1 set_pm set_high_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xset_p2 set set_low_b set_pm vdd sg13_lv_pmos w=0.6u l=0.13u

* reset decode, every code bit low
xreset_hn1 reset_high code5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xreset_hn2 reset_high code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xreset_hn3 reset_high code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xreset_hp1 reset_hm1 code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xreset_hp2 reset_hm2 code4 reset_hm1 vdd sg13_lv_pmos w=0.45u l=0.13u
xreset_hp3 reset_high code3 reset_hm2 vdd sg13_lv_pmos w=0.45u l=0.13u
xreset_ln1 reset_low code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xreset_ln2 reset_low code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xreset_lp1 reset_lm1 code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xreset_lp2 reset_low code1 reset_lm1 vdd sg13_lv_pmos w=0.45u l=0.13u

* keep is low for count 27 or while clear is high
xkeep_n1 keep reset_high keep_m vss sg13_lv_nmos w=0.3u l=0.13u
xkeep_n2 keep_m reset_low vss vss sg13_lv_nmos w=0.3u l=0.13u
xkeep_n3 keep clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_p1 keep_pm reset_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkeep_p2 keep_pm reset_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkeep_p3 keep clear keep_pm vdd sg13_lv_pmos w=0.6u l=0.13u

* latch, state_b = not ((set or state) and keep)
xlatch_n1 state_b set latch_m vss sg13_lv_nmos w=0.3u l=0.13u
xlatch_n2 state_b state latch_m vss sg13_lv_nmos w=0.3u l=0.13u
xlatch_n3 latch_m keep vss vss sg13_lv_nmos w=0.3u l=0.13u
xlatch_p1 state_b keep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlatch_p2 latch_pm set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlatch_p3 state_b state latch_pm vdd sg13_lv_pmos w=0.6u l=0.13u
xstate_n state state_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xstate_p state state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* win buffer, edges under 100 ps into 40 fF at ss_hot
xwin_1n win_b state vss vss sg13_lv_nmos w=1u l=0.13u
xwin_1p win_b state vdd vdd sg13_lv_pmos w=2u l=0.13u
xwin_2n win win_b vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3
xwin_2p win win_b vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=6

.ends div32
