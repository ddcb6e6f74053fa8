* prescaler: CML divide-by-4 from the tank, CML to CMOS clock
* Both dividers are exactly symmetric. The simulator's devices are silent, so
* every bench that holds them pushes a small charge into each master latch
* as EN rises, and no offset belongs here.

* first divide-by-2, clocked from the tank
* The rsil loads run from 0.68 to 1.34 times nominal over the corners while
* the tails stay fixed, so the swing is set by two corners. The load length
* gives enough swing to clock the second divider where rsil is low (bcs and
* cold), and the wide data pairs keep about 0.1 V across the clock pair at
* ss_hot, where the same loads drop the most.
.subckt divide_first vdd vss en clock_p clock_n nbias out_p out_n

* master latch
xload_mp vdd master_p vss rsil w=1u l=72u
xload_mn vdd master_n vss rsil w=1u l=72u
xtrack_mp master_n out_n track_m vss sg13_lv_nmos w=56u l=0.13u ng=8
xtrack_mn master_p out_p track_m vss sg13_lv_nmos w=56u l=0.13u ng=8
xhold_mp master_p master_n hold_m vss sg13_lv_nmos w=32u l=0.13u ng=8
xhold_mn master_n master_p hold_m vss sg13_lv_nmos w=32u l=0.13u ng=8
* clock pair at about the vbclk replica's current density
xclock_mt track_m clock_p common_m vss sg13_lv_nmos w=24u l=0.13u ng=8
xclock_mh hold_m clock_n common_m vss sg13_lv_nmos w=24u l=0.13u ng=8
xswitch_m common_m en tail_m vss sg13_lv_nmos w=64u l=0.13u ng=8
* 28 units, about 1.4 mA
xtail_m tail_m nbias vss vss sg13_lv_nmos w=112u l=0.5u ng=28

* slave latch
xload_sp vdd out_p vss rsil w=1u l=72u
xload_sn vdd out_n vss rsil w=1u l=72u
xtrack_sp out_n master_p track_s vss sg13_lv_nmos w=56u l=0.13u ng=8
xtrack_sn out_p master_n track_s vss sg13_lv_nmos w=56u l=0.13u ng=8
xhold_sp out_p out_n hold_s vss sg13_lv_nmos w=32u l=0.13u ng=8
xhold_sn out_n out_p hold_s vss sg13_lv_nmos w=32u l=0.13u ng=8
xclock_st track_s clock_n common_s vss sg13_lv_nmos w=24u l=0.13u ng=8
xclock_sh hold_s clock_p common_s vss sg13_lv_nmos w=24u l=0.13u ng=8
xswitch_s common_s en tail_s vss sg13_lv_nmos w=64u l=0.13u ng=8
xtail_s tail_s nbias vss vss sg13_lv_nmos w=112u l=0.5u ng=28

.ends divide_first

* second divide-by-2, clocked from the first through MIMs
* At ss_cold_bcs the first divider's output gives this clock pair only about
* 0.3 V peak-to-peak differential. The clock pair is therefore wide, at about
* half the replica's density, so that it still steers the whole tail. The
* 75 um loads give the latches loop gain to spare at the low rsil corners and
* leave about 0.1 V across the clock pair at ss_hot.
.subckt divide_second vdd vss en clock_p clock_n nbias out_p out_n

* master latch
xload_mp vdd master_p vss rsil w=1u l=75u
xload_mn vdd master_n vss rsil w=1u l=75u
xtrack_mp master_n out_n track_m vss sg13_lv_nmos w=48u l=0.13u ng=8
xtrack_mn master_p out_p track_m vss sg13_lv_nmos w=48u l=0.13u ng=8
* wide hold pairs so that the 1 mV start-up offset grows in a few ns at
* ss_cold_bcs with the tank at 0.3 V
xhold_mp master_p master_n hold_m vss sg13_lv_nmos w=56u l=0.13u ng=8
xhold_mn master_n master_p hold_m vss sg13_lv_nmos w=56u l=0.13u ng=8
xclock_mt track_m clock_p common_m vss sg13_lv_nmos w=36u l=0.13u ng=8
xclock_mh hold_m clock_n common_m vss sg13_lv_nmos w=36u l=0.13u ng=8
xswitch_m common_m en tail_m vss sg13_lv_nmos w=64u l=0.13u ng=8
* 20 units, about 1 mA
xtail_m tail_m nbias vss vss sg13_lv_nmos w=80u l=0.5u ng=20

* slave latch
xload_sp vdd out_p vss rsil w=1u l=75u
xload_sn vdd out_n vss rsil w=1u l=75u
xtrack_sp out_n master_p track_s vss sg13_lv_nmos w=48u l=0.13u ng=8
xtrack_sn out_p master_n track_s vss sg13_lv_nmos w=48u l=0.13u ng=8
xhold_sp out_p out_n hold_s vss sg13_lv_nmos w=56u l=0.13u ng=8
xhold_sn out_n out_p hold_s vss sg13_lv_nmos w=56u l=0.13u ng=8
xclock_st track_s clock_n common_s vss sg13_lv_nmos w=36u l=0.13u ng=8
xclock_sh hold_s clock_p common_s vss sg13_lv_nmos w=36u l=0.13u ng=8
xswitch_s common_s en tail_s vss sg13_lv_nmos w=64u l=0.13u ng=8
xtail_s tail_s nbias vss vss sg13_lv_nmos w=80u l=0.5u ng=20

.ends divide_second

.subckt prescaler vdd vss en tp tn nbias vbclk ck

* tank coupling
* The bias resistors are kept near 5 kohm because each rsil end adds about
* 17 fF at the gate, and the tank must see at least 5 kohm per side.
xcouple_p tp clock_p cap_cmim w=8u l=8u
xcouple_n tn clock_n cap_cmim w=8u l=8u
xbias_p clock_p vbclk vss rsil w=0.5u l=350u
xbias_n clock_n vbclk vss rsil w=0.5u l=350u

xfirst vdd vss en clock_p clock_n nbias s1_p s1_n divide_first

* second divider clock coupling
xcouple_2p s1_p clock2_p cap_cmim w=14u l=14u
xcouple_2n s1_n clock2_n cap_cmim w=14u l=14u
xbias_2p clock2_p vbclk vss rsil w=0.5u l=175u
xbias_2n clock2_n vbclk vss rsil w=0.5u l=175u

xsecond vdd vss en clock2_p clock2_n nbias s2_p s2_n divide_second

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
