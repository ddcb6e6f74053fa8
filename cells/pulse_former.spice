* pulse former: starved delay, polarity flip-flop, slew-limited gates and attenuators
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
* The xd*k clamps hold every ramp low while en is low. With PD high nbias and
* starve fall to VSS, and the ramps would otherwise float mid-rail with div32
* holding sq high (design review R25).
xd1p ramp1 sqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd1n ramp1 sqb foot1 vss sg13_lv_nmos w=4u l=0.13u
xd1s foot1 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd1c ramp1 vss cap_cmim w=2.7u l=2.7u
xd1k ramp1 enn vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1ip stage1 ramp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1in stage1 ramp1 vss vss sg13_lv_nmos w=1u l=0.13u

xd2p ramp2 stage1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd2n ramp2 stage1 foot2 vss sg13_lv_nmos w=4u l=0.13u
xd2s foot2 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd2c ramp2 vss cap_cmim w=2.7u l=2.7u
xd2k ramp2 enn vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2ip stage2 ramp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2in stage2 ramp2 vss vss sg13_lv_nmos w=1u l=0.13u

xd3p ramp3 stage2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd3n ramp3 stage2 foot3 vss sg13_lv_nmos w=4u l=0.13u
xd3s foot3 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd3c ramp3 vss cap_cmim w=2.7u l=2.7u
xd3k ramp3 enn vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3ip stage3 ramp3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3in stage3 ramp3 vss vss sg13_lv_nmos w=1u l=0.13u

xd4p ramp4 stage3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd4n ramp4 stage3 foot4 vss sg13_lv_nmos w=4u l=0.13u
xd4s foot4 starve vss vss sg13_lv_nmos w=12u l=0.5u ng=3
xd4c ramp4 vss cap_cmim w=2.7u l=2.7u
xd4k ramp4 enn vss vss sg13_lv_nmos w=0.3u l=0.13u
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
* steps under 0.08 ns at ss. The trim bench's readings at codes 1 and 6
* (schematic, extracted core), taken on to codes 0 and 7, give ss code 0 at
* 0.88 ns with 0.073 ns steps and ff code 7 at 1.14 ns. The slew-limited gates
* make topp's pulse 0.1 to 0.33 ns shorter than the chain's delay (output_block
* deck, schematic), so the ramp MIMs went back up to 2.7 um square.
xb0s ramp1 wt0n bit0 vdd sg13_lv_pmos w=2u l=0.13u
xb0c bit0 vss cap_cmim w=3.33u l=3.33u
xb1s ramp2 wt1n bit1 vdd sg13_lv_pmos w=2u l=0.13u
xb1c bit1 vss cap_cmim w=5.32u l=5.32u
xb2s ramp3 wt2n bit2 vdd sg13_lv_pmos w=4u l=0.13u
xb2c bit2 vss cap_cmim w=7.31u l=7.31u

* polarity flip-flop
* The master follows pol while sq is high and the slave takes it when sq
* falls, so the held polarity moves only after a pulse and is settled 16 ns
* before the next one. en low clears it to 0 (pulse on bbp). Speed does not
* matter here, so the pass gates are small and the keepers minimum, which lets
* a pass gate win over its keeper during the clock overlap.
xclock_n clock sqn vss vss sg13_lv_nmos w=0.3u l=0.13u
xclock_p clock sqn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpass_n pol clock master vss sg13_lv_nmos w=0.4u l=0.13u
xpass_p pol sqn master vdd sg13_lv_pmos w=0.4u l=0.13u
xnand_n1 master_out master nand_mid vss sg13_lv_nmos w=0.6u l=0.13u
xnand_n2 nand_mid enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xnand_p1 master_out master vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnand_p2 master_out enb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xback_n master_back master_out vss vss sg13_lv_nmos w=0.15u l=0.13u
xback_p master_back master_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_n master_back sqn master vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_p master_back clock master vdd sg13_lv_pmos w=0.15u l=0.13u
xtransfer_n master_out sqn slave vss sg13_lv_nmos w=0.4u l=0.13u
xtransfer_p master_out clock slave vdd sg13_lv_pmos w=0.4u l=0.13u
xnor_n1 held slave vss vss sg13_lv_nmos w=0.4u l=0.13u
xnor_n2 held enn vss vss sg13_lv_nmos w=0.4u l=0.13u
xnor_p1 nor_mid enn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xnor_p2 held slave nor_mid vdd sg13_lv_pmos w=1.6u l=0.13u
xheld_n held_b held vss vss sg13_lv_nmos w=0.4u l=0.13u
xheld_p held_b held vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhold_n held_b clock slave vss sg13_lv_nmos w=0.15u l=0.13u
xhold_p held_b sqn slave vdd sg13_lv_pmos w=0.15u l=0.13u

* polarity lines, one equal inverter each
xlinep_n polp held vss vss sg13_lv_nmos w=0.5u l=0.13u
xlinep_p polp held vdd vdd sg13_lv_pmos w=1u l=0.13u
xlinen_n poln held_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlinen_p poln held_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* pmos bias for the gates' slew limit
xslew_n pbias starve vss vss sg13_lv_nmos w=4u l=0.5u
xslew_p pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u

* two identical gates, nand4 and three inverters
* The middle inverter is starved from both rails, so it slews the large last
* stage's gate at a fixed current. The last stage then turns over along its
* transfer curve and gives the attenuator a ramp with rounded ends rather
* than an RC edge. Both currents copy nbias and rest on no rsil. The sources
* (about 140 uA pulling down and 110 uA pulling up by their mirror ratios)
* give 0.31 to 0.42 ns output envelope edges over the corners. With equal
* sources the leading edge came out 0.05 ns slower than the trailing one.
* bbp gate
xpan nandp sqb nandp1 vss sg13_lv_nmos w=2u l=0.13u
xpbn nandp1 delayn nandp2 vss sg13_lv_nmos w=2u l=0.13u
xpcn nandp2 enb nandp3 vss sg13_lv_nmos w=2u l=0.13u
xpdn nandp3 polp vss vss sg13_lv_nmos w=2u l=0.13u
xpap nandp sqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbp nandp delayn vdd vdd sg13_lv_pmos w=1u l=0.13u
xpcp nandp enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdp nandp polp vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1p drivep1 nandp vdd vdd sg13_lv_pmos w=2u l=0.13u
xp1n drivep1 nandp vss vss sg13_lv_nmos w=1u l=0.13u
xp2p drivep2 drivep1 sourcepp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp2sp sourcepp pbias vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=4
xp2n drivep2 drivep1 sourcepn vss sg13_lv_nmos w=4u l=0.13u
xp2sn sourcepn starve vss vss sg13_lv_nmos w=11u l=0.5u ng=4
xp3p topp drivep2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xp3n topp drivep2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* bbn gate
xman nandm sqb nandm1 vss sg13_lv_nmos w=2u l=0.13u
xmbn nandm1 delayn nandm2 vss sg13_lv_nmos w=2u l=0.13u
xmcn nandm2 enb nandm3 vss sg13_lv_nmos w=2u l=0.13u
xmdn nandm3 poln vss vss sg13_lv_nmos w=2u l=0.13u
xmap nandm sqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbp nandm delayn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcp nandm enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdp nandm poln vdd vdd sg13_lv_pmos w=1u l=0.13u
xm1p drivem1 nandm vdd vdd sg13_lv_pmos w=2u l=0.13u
xm1n drivem1 nandm vss vss sg13_lv_nmos w=1u l=0.13u
xm2p drivem2 drivem1 sourcemp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm2sp sourcemp pbias vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=4
xm2n drivem2 drivem1 sourcemn vss sg13_lv_nmos w=4u l=0.13u
xm2sn sourcemn starve vss vss sg13_lv_nmos w=11u l=0.5u ng=4
xm3p topm drivem2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xm3n topm drivem2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* attenuators, 0.3 V high into about 75 ohm
xrtp topp bbp vss rsil w=3u l=106u
xrbp bbp vss vss rsil w=3u l=41.6u
xrtm topm bbn vss rsil w=3u l=106u
xrbm bbn vss vss rsil w=3u l=41.6u

.ends pulse_former
