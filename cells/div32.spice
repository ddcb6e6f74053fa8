* div32: five static toggle stages and the DIVOUT buffer

.subckt div32 vdd vss en ck sq divout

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

.ends div32
