* output driver, resistively loaded pair into 100 ohm, strobed by win
.subckt driver vdd vss en rfp rfn vbdrv nbias win outp outn

* gate coupling and bias
* 3.5 pF against about 0.5 pF of pair gate keeps 87% of the quad's swing
xcdp rfp gatep cap_cmim w=48u l=48u
xcdn rfn gaten cap_cmim w=48u l=48u
* about 1.4 kohm, so that the gates' 3.5 pF recharge within the wake after PD
* (300 um held vbdrv off its band until 152 ns after PD at tt); at 4 GHz the
* gate node is far lower, so the swing loses about 3%
xrdp gatep vbdrv vss rsil w=0.5u l=100u
xrdn gaten vbdrv vss rsil w=0.5u l=100u

* pair and loads
* 168 um: the swing at ss_cold_bcs is flat from 120 to 168 um, and the widest
* pair has the lowest saturation voltage at ss_hot.
xpp outn gatep common vss sg13_lv_nmos w=168u l=0.13u ng=42
xpn outp gaten common vss sg13_lv_nmos w=168u l=0.13u ng=42
* 65 ohm, 28 ohm a side with the 100 ohm load
xlp vdd outp vss rsil w=4u l=36u
xln vdd outn vss rsil w=4u l=36u

* tail and switch
* The tail runs in triode at about 0.1 V, because the headroom at ss_hot
* leaves no more, so the switch must reach VDD before the tail current is
* final. 500 um keeps the switch's share of that drop near 20 mV.
xsw common switch_gate tail vss sg13_lv_nmos w=500u l=0.13u ng=100
* 290 units, about 7 mA at ss_hot and 10 mA at tt with 0.1 V across them
xtail tail vbtail vss vss sg13_lv_nmos w=1160u l=0.5u ng=290

* tail gate line
* The tail's channel charge at each window edge goes to this line, not to
* nbias. 30 units at 1.5 mA settle the tail's 9 pF in about 0.5 ns.
* en low stops the line, because the PMOS mirror would otherwise copy the
* leakage of its nbias device fifteen times over with PD high (2 uA at ff_hot).
* The line is back within 12 ns of en, well ahead of the first window.
xlm line_foot nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xle line_mirror en line_foot vss sg13_lv_nmos w=16u l=0.13u ng=4
xlu line_mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpd line_mirror line_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* 15.5 to 1, a little over 30 units, for the mirror's loss at low supply
xlpo vbtail line_mirror vdd vdd sg13_lv_pmos w=248u l=0.5u ng=62
xld vbtail vbtail vss vss sg13_lv_nmos w=120u l=0.5u ng=30

* window gate
xe1p enn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1n enn en vss vss sg13_lv_nmos w=0.5u l=0.13u
* sized for a 50 ps edge into the inverter switches and the lift
xgp1 shut win vdd vdd sg13_lv_pmos w=4u l=0.13u
xgp2 shut en vdd vdd sg13_lv_pmos w=4u l=0.13u
xgn1 shut win shut_stack vss sg13_lv_nmos w=4u l=0.13u
xgn2 shut_stack en vss vss sg13_lv_nmos w=4u l=0.13u

* starved inverter on the switch gate
* About 150 uA into the switch's 1.2 pF gives 10 to 90% of the tail current
* in 1.1 to 1.6 ns over the corners. The pull-up has its own PMOS diode, fed
* straight from nbias, because its drain kicks that diode at every window edge
* and the line's PMOS diode would pass the kick to vbtail.
* low density for a low saturation voltage, so the ramp runs on towards VDD
xsup starve_top starve_pbias vdd vdd sg13_lv_pmos w=88u l=0.5u ng=22
xsuq switch_gate shut starve_top vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsdq switch_gate shut starve_foot vss sg13_lv_nmos w=2u l=0.13u
* 150 uA, the closing ramp a little longer than the opening one
xsdn starve_foot starve_bias vss vss sg13_lv_nmos w=24u l=0.5u ng=6
xsbp starve_bias line_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xsbn starve_bias starve_bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xspn starve_pbias nbias vss vss sg13_lv_nmos w=4u l=0.5u
xspd starve_pbias starve_pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* en low pulls the switch gate down through no starving device, because PD
* takes nbias to VSS and would otherwise leave a window's switch on.
xsoff switch_gate enn vss vss sg13_lv_nmos w=2u l=0.13u

* lift
* A follower takes the switch gate in about 0.4 ns to where the tail just
* starts to conduct, so the starved ramp does not spend 1 to 1.5 ns below
* threshold. Its reference stacks a switch-type and a follower-type device at
* 3 uA/um, so it stops near a tenth of the tail current at every corner.
xrp lift_ref line_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xrf lift_ref lift_ref lift_mid vss sg13_lv_nmos w=16u l=0.13u ng=4
xrs lift_mid lift_mid vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* holds lift_ref while the follower's gate charges
xrc lift_ref vss cap_cmim w=18u l=18u
xlip lift shut lift_ref vdd sg13_lv_pmos w=4u l=0.13u
xlin lift shut vss vss sg13_lv_nmos w=2u l=0.13u
xfol vdd lift switch_gate vss sg13_lv_nmos w=40u l=0.13u ng=10

.ends driver
