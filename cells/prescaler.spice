* prescaler: CML divide-by-4 from the tank, CML to CMOS clock

.subckt prescaler vdd vss en tp tn nbias vbclk ck

* tank coupling
* The bias resistors are kept near 5 kohm because each rsil end adds about
* 17 fF at the gate, and the tank must see at least 5 kohm per side.
xcouple_p tp clock_p cap_cmim w=8u l=8u
xcouple_n tn clock_n cap_cmim w=8u l=8u
xbias_p clock_p vbclk vss rsil w=0.5u l=350u
xbias_n clock_n vbclk vss rsil w=0.5u l=350u

* first divider, master latch
* Tails are 24 units (about 1.1 mA) and the loads give about 0.5 V of swing.
* The pairs are wide enough that the clock pair keeps 0.1 V at ss_cold.
* One master load is made 4% longer on purpose. The simulator's devices are
* silent, so a perfectly symmetric divider can sit balanced and never toggle.
xload_1mp vdd m1_p vss rsil w=1u l=85u
xload_1mn vdd m1_n vss rsil w=1u l=82u
xtrack_1mp m1_n s1_n track_1m vss sg13_lv_nmos w=24u l=0.13u ng=8
xtrack_1mn m1_p s1_p track_1m vss sg13_lv_nmos w=24u l=0.13u ng=8
xhold_1mp m1_p m1_n hold_1m vss sg13_lv_nmos w=20u l=0.13u ng=8
xhold_1mn m1_n m1_p hold_1m vss sg13_lv_nmos w=20u l=0.13u ng=8
xclock_1mt track_1m clock_p common_1m vss sg13_lv_nmos w=18u l=0.13u ng=6
xclock_1mh hold_1m clock_n common_1m vss sg13_lv_nmos w=18u l=0.13u ng=6
xswitch_1m common_1m en tail_1m vss sg13_lv_nmos w=48u l=0.13u ng=8
xtail_1m tail_1m nbias vss vss sg13_lv_nmos w=96u l=0.5u ng=24

* first divider, slave latch
xload_1sp vdd s1_p vss rsil w=1u l=82u
xload_1sn vdd s1_n vss rsil w=1u l=82u
xtrack_1sp s1_n m1_p track_1s vss sg13_lv_nmos w=24u l=0.13u ng=8
xtrack_1sn s1_p m1_n track_1s vss sg13_lv_nmos w=24u l=0.13u ng=8
xhold_1sp s1_p s1_n hold_1s vss sg13_lv_nmos w=20u l=0.13u ng=8
xhold_1sn s1_n s1_p hold_1s vss sg13_lv_nmos w=20u l=0.13u ng=8
xclock_1st track_1s clock_n common_1s vss sg13_lv_nmos w=18u l=0.13u ng=6
xclock_1sh hold_1s clock_p common_1s vss sg13_lv_nmos w=18u l=0.13u ng=6
xswitch_1s common_1s en tail_1s vss sg13_lv_nmos w=48u l=0.13u ng=8
xtail_1s tail_1s nbias vss vss sg13_lv_nmos w=96u l=0.5u ng=24

* second divider clock coupling
* A large coupling ratio matters here, because at ff_cold the rsil loads are
* about 30% low and the first divider's swing drops with them.
xcouple_2p s1_p clock2_p cap_cmim w=14u l=14u
xcouple_2n s1_n clock2_n cap_cmim w=14u l=14u
xbias_2p clock2_p vbclk vss rsil w=0.5u l=175u
xbias_2n clock2_n vbclk vss rsil w=0.5u l=175u

* second divider, master latch
* Tails are 10 units, so the stack keeps about 0.25 V under the clock pair at
* ss_hot. With 16 units the tails sat in triode there, the clock pair could
* not turn its off side fully off, and the master lost its state in hold
* while EN had nbias about 50 mV high.
xload_2mp vdd m2_p vss rsil w=1u l=103u
xload_2mn vdd m2_n vss rsil w=1u l=99u
xtrack_2mp m2_n s2_n track_2m vss sg13_lv_nmos w=16u l=0.13u ng=4
xtrack_2mn m2_p s2_p track_2m vss sg13_lv_nmos w=16u l=0.13u ng=4
xhold_2mp m2_p m2_n hold_2m vss sg13_lv_nmos w=14u l=0.13u ng=4
xhold_2mn m2_n m2_p hold_2m vss sg13_lv_nmos w=14u l=0.13u ng=4
xclock_2mt track_2m clock2_p common_2m vss sg13_lv_nmos w=18u l=0.13u ng=6
xclock_2mh hold_2m clock2_n common_2m vss sg13_lv_nmos w=18u l=0.13u ng=6
xswitch_2m common_2m en tail_2m vss sg13_lv_nmos w=32u l=0.13u ng=8
xtail_2m tail_2m nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=10

* second divider, slave latch
xload_2sp vdd s2_p vss rsil w=1u l=99u
xload_2sn vdd s2_n vss rsil w=1u l=99u
xtrack_2sp s2_n m2_p track_2s vss sg13_lv_nmos w=16u l=0.13u ng=4
xtrack_2sn s2_p m2_n track_2s vss sg13_lv_nmos w=16u l=0.13u ng=4
xhold_2sp s2_p s2_n hold_2s vss sg13_lv_nmos w=14u l=0.13u ng=4
xhold_2sn s2_n s2_p hold_2s vss sg13_lv_nmos w=14u l=0.13u ng=4
xclock_2st track_2s clock2_n common_2s vss sg13_lv_nmos w=18u l=0.13u ng=6
xclock_2sh hold_2s clock2_p common_2s vss sg13_lv_nmos w=18u l=0.13u ng=6
xswitch_2s common_2s en tail_2s vss sg13_lv_nmos w=32u l=0.13u ng=8
xtail_2s tail_2s nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=10

* CML to CMOS
* The converter is DC-coupled. An AC-coupled input starts far from its trip
* point when EN rises and the CML outputs drop from VDD to their common mode,
* and it cannot toggle until its bias has recovered. The 4-unit tail (about
* 0.2 mA) slews the restoring inverter's gate in a few tens of ps, and the
* narrow pair adds little load to the second divider.
xsense_p amp_mirror s2_n sense_common vss sg13_lv_nmos w=4u l=0.13u ng=2
xsense_n amp s2_p sense_common vss sg13_lv_nmos w=4u l=0.13u ng=2
xmirror_d amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmirror_o amp amp_mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xswitch_3 sense_common en sense_tail vss sg13_lv_nmos w=4u l=0.13u ng=1
xtail_3 sense_tail nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4

* restore, gate with EN, drive ck
xrestore_n full amp vss vss sg13_lv_nmos w=0.5u l=0.13u
xrestore_p full amp vdd vdd sg13_lv_pmos w=1u l=0.13u
xgate_n1 gated full gate_mid vss sg13_lv_nmos w=1u l=0.13u
xgate_n2 gate_mid en vss vss sg13_lv_nmos w=1u l=0.13u
xgate_p1 gated full vdd vdd sg13_lv_pmos w=1u l=0.13u
xgate_p2 gated en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive_n ck gated vss vss sg13_lv_nmos w=1u l=0.13u
xdrive_p ck gated vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends prescaler
