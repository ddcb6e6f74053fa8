* output driver, resistively loaded pair into 100 ohm
.subckt driver vdd vss en rfp rfn vbdrv nbias outp outn

* gate coupling and bias
* 1.5 pF is about eight times the pair's gate, so the quad output is not
* divided down much.
xcdp rfp gatep cap_cmim w=32u l=32u
xcdn rfn gaten cap_cmim w=32u l=32u
xrdp gatep vbdrv vss rsil w=0.5u l=300u
xrdn gaten vbdrv vss rsil w=0.5u l=300u

* pair and loads
* The pair is wide enough to steer most of the tail with 0.2 V on its gates.
* 65 ohm rsil loads, 28 ohm a side with the 100 ohm load. At ss_cold_bcs the
* gates see only 0.18 V and the bcs rsil is 30% low, so every ohm counts there.
xpp outn gatep common vss sg13_lv_nmos w=96u l=0.13u ng=24
xpn outp gaten common vss sg13_lv_nmos w=96u l=0.13u ng=24
xlp vdd outp vss rsil w=4u l=36u
xln vdd outn vss rsil w=4u l=36u

* enable buffer
xe1p enn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1n enn en vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2p enb enn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xe2n enb enn vss vss sg13_lv_nmos w=4u l=0.13u

* tail, 200 units (10 mA), switch on the drain side
* 8 mA gave 220 mV at ss_cold_bcs, where the bcs rsil loads are lowest.
xsw common enb tail vss sg13_lv_nmos w=250u l=0.13u ng=50
xtail tail nbias vss vss sg13_lv_nmos w=800u l=0.5u ng=200

.ends driver
