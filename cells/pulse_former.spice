* pulse former: starved delay, AND gates and baseband attenuators
.subckt pulse_former vdd vss en sq pol wt0 wt1 wt2 nbias bbp bbn

* input buffers
xsq1p sqn sq vdd vdd sg13_lv_pmos w=1u l=0.13u
xsq1n sqn sq vss vss sg13_lv_nmos w=0.5u l=0.13u
xsq2p sqb sqn vdd vdd sg13_lv_pmos w=3u l=0.13u
xsq2n sqb sqn vss vss sg13_lv_nmos w=1.5u l=0.13u
xen1p enn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen1n enn en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2p enb enn vdd vdd sg13_lv_pmos w=2u l=0.13u
xen2n enb enn vss vss sg13_lv_nmos w=1u l=0.13u

* width code, inverted for the pmos cap switches
xw0p wt0n wt0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xw0n wt0n wt0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1p wt1n wt1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xw1n wt1n wt1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2p wt2n wt2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xw2n wt2n wt2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* starving bias
* The foot nodes kick the starving gates on every edge. The gates get their
* own MIM, so those kicks stay off nbias and the other tails. The 2.5 kohm feed
* keeps the time constant near 3 ns, so the gates follow nbias as it settles
* after EN rather than lagging it by tens of ns.
xbiasr nbias starve vss rsil w=0.5u l=175u
xbiasc starve vss cap_cmim w=30u l=30u

* delay chain
* Each section is a pull-down starved to 150 uA from nbias, a MIM load and a
* plain inverter, so only the rising edge of sq is slowed and the chain resets
* fast while sq is low. The starving devices keep the diode's length, so the
* copy ratio holds at every corner.
* The 4 um switch keeps the foot up, so the mirror and not the switch sets the
* ramp current. With 1 um the ramp fell 16% slower at 1.08 V than at 1.2 V
* (output_block circuit at ss, schematic).
* A 1u/1u inverter trips with little tail. A weak pmos added a slow tail that
* grew at low supply and cold.
xd1p ramp1 sqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd1n ramp1 sqb foot1 vss sg13_lv_nmos w=4u l=0.13u
xd1s foot1 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd1c ramp1 vss cap_cmim w=2.35u l=2.35u
xd1ip stage1 ramp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1in stage1 ramp1 vss vss sg13_lv_nmos w=1u l=0.13u

xd2p ramp2 stage1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd2n ramp2 stage1 foot2 vss sg13_lv_nmos w=4u l=0.13u
xd2s foot2 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd2c ramp2 vss cap_cmim w=2.35u l=2.35u
xd2ip stage2 ramp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2in stage2 ramp2 vss vss sg13_lv_nmos w=1u l=0.13u

xd3p ramp3 stage2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd3n ramp3 stage2 foot3 vss sg13_lv_nmos w=4u l=0.13u
xd3s foot3 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd3c ramp3 vss cap_cmim w=2.35u l=2.35u
xd3ip stage3 ramp3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3in stage3 ramp3 vss vss sg13_lv_nmos w=1u l=0.13u

xd4p ramp4 stage3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd4n ramp4 stage3 foot4 vss sg13_lv_nmos w=4u l=0.13u
xd4s foot4 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd4c ramp4 vss cap_cmim w=2.35u l=2.35u
xd4ip stage4 ramp4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4in stage4 ramp4 vss vss sg13_lv_nmos w=1u l=0.13u

xdop delayn stage4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdon delayn stage4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* supply and temperature compensation
* Each ramp also carries a MIM behind an always-on pmos. It only takes charge
* while the ramp is above one pmos threshold, so it adds more delay at high
* supply and less when cold. That cancels the slowing of the plain gates at
* 1.08 V and -40 C.
xc1s ramp1 vss comp1 vdd sg13_lv_pmos w=2u l=0.13u
xc1c comp1 vss cap_cmim w=2.05u l=2.05u
xc2s ramp2 vss comp2 vdd sg13_lv_pmos w=2u l=0.13u
xc2c comp2 vss cap_cmim w=2.05u l=2.05u
xc3s ramp3 vss comp3 vdd sg13_lv_pmos w=2u l=0.13u
xc3c comp3 vss cap_cmim w=2.05u l=2.05u
xc4s ramp4 vss comp4 vdd sg13_lv_pmos w=2u l=0.13u
xc4c comp4 vss cap_cmim w=2.05u l=2.05u

* binary width caps
* PMOS switches, which compensate like the caps above. Sized for code 0 under
* 0.95 ns at ss and code 7 over 1.05 ns at ff, both at 1.2 V and 27 C, with
* steps under 0.08 ns at ss (trim bench readings, schematic: ss code 0 at
* 0.88 ns, ff code 7 at 1.09 ns, ss step 0.073 ns). The ramp MIMs were cut
* once nbias lost its kick at EN, which had shortened every width by 5 to 10%.
xb0s ramp1 wt0n bit0 vdd sg13_lv_pmos w=2u l=0.13u
xb0c bit0 vss cap_cmim w=3.33u l=3.33u
xb1s ramp2 wt1n bit1 vdd sg13_lv_pmos w=2u l=0.13u
xb1c bit1 vss cap_cmim w=5.32u l=5.32u
xb2s ramp3 wt2n bit2 vdd sg13_lv_pmos w=4u l=0.13u
xb2c bit2 vss cap_cmim w=7.31u l=7.31u

* pulse gate, nand3 and three inverters
xpap nandp sqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbp nandp delayn vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcp nandp enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpan nandp sqb nandp1 vss sg13_lv_nmos w=1.5u l=0.13u
xpbn nandp1 delayn nandp2 vss sg13_lv_nmos w=1.5u l=0.13u
xpcn nandp2 enb vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1p drivep1 nandp vdd vdd sg13_lv_pmos w=2u l=0.13u
xp1n drivep1 nandp vss vss sg13_lv_nmos w=1u l=0.13u
xp2p drivep2 drivep1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp2n drivep2 drivep1 vss vss sg13_lv_nmos w=4u l=0.13u
xp3p topp drivep2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp3n topp drivep2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* matched gate, delay input held low
xmap nandm sqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbp nandm vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcp nandm enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xman nandm sqb nandm1 vss sg13_lv_nmos w=1.5u l=0.13u
xmbn nandm1 vss nandm2 vss sg13_lv_nmos w=1.5u l=0.13u
xmcn nandm2 enb vss vss sg13_lv_nmos w=1.5u l=0.13u
xm1p drivem1 nandm vdd vdd sg13_lv_pmos w=2u l=0.13u
xm1n drivem1 nandm vss vss sg13_lv_nmos w=1u l=0.13u
xm2p drivem2 drivem1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm2n drivem2 drivem1 vss vss sg13_lv_nmos w=4u l=0.13u
xm3p topm drivem2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xm3n topm drivem2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* attenuators, 0.3 V high into about 75 ohm
xrtp topp bbp vss rsil w=3u l=106u
xrbp bbp vss vss rsil w=3u l=41.6u
xrtm topm bbn vss rsil w=3u l=106u
xrbm bbn vss vss rsil w=3u l=41.6u

.ends pulse_former
