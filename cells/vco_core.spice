* VCO core: cross-coupled pair, varactors and 4-bit trim bank

.subckt vco_core tp tn tail vtune ft0 ft1 ft2 ft3 vss

* cross-quad pair, 47 mS per side at balance
* Fingers of 12.5 um keep the extracted core small for the simulator.
XMA1 tp tn tail vss sg13_lv_nmos w=100u l=0.13u ng=8
XMA2 tp tn tail vss sg13_lv_nmos w=100u l=0.13u ng=8
XMB1 tn tp tail vss sg13_lv_nmos w=100u l=0.13u ng=8
XMB2 tn tp tail vss sg13_lv_nmos w=100u l=0.13u ng=8

* varactors, about 57 fF each, 2 fingers of 5 um
* The gate is on vtune and the well on the tank, so at vtune = 0.6 V the
* device sits in strong inversion where C moves least with the supply.
XVP tp vtune tp tp sg13_lv_pmos w=10u l=0.5u ng=2
XVN tn vtune tn tn sg13_lv_pmos w=10u l=0.5u ng=2

* swing limiting load
* The undamped tank would reach about 0.6 V per side at tt. These rsil bring
* Rp down to about 150 ohm, so the swing is near the 0.45 V per side that the
* mixer and prescaler expect.
XRDP tp damp vss rsil w=1u l=41u
XRDN damp tn vss rsil w=1u l=41u

* fixed capacitance, sets code 7.5 at 4.0 GHz
* Sized on the extracted core, whose pair fingers and bank plates add about
* 90 fF differential over the schematic (core bench at tt).
XCF1 tp tn cap_cmim w=15.1u l=15.1u
XCF2 tn tp cap_cmim w=15.1u l=15.1u

* trim bank
* Bit k is 2^k identical units. A unit is one 7 um MIM per side (75 fF, a
* step of about 33 fF differential) and one switch finger of 16 um.

* bit 0
XC0P1 tp bank0p cap_cmim w=7u l=7u
XC0N1 tn bank0n cap_cmim w=7u l=7u
XS0 bank0p ft0 bank0n vss sg13_lv_nmos w=16u l=0.13u ng=1

* bit 1
XC1P1 tp bank1p cap_cmim w=7u l=7u
XC1P2 tp bank1p cap_cmim w=7u l=7u
XC1N1 tn bank1n cap_cmim w=7u l=7u
XC1N2 tn bank1n cap_cmim w=7u l=7u
XS1 bank1p ft1 bank1n vss sg13_lv_nmos w=32u l=0.13u ng=2

* bit 2
XC2P1 tp bank2p cap_cmim w=7u l=7u
XC2P2 tp bank2p cap_cmim w=7u l=7u
XC2P3 tp bank2p cap_cmim w=7u l=7u
XC2P4 tp bank2p cap_cmim w=7u l=7u
XC2N1 tn bank2n cap_cmim w=7u l=7u
XC2N2 tn bank2n cap_cmim w=7u l=7u
XC2N3 tn bank2n cap_cmim w=7u l=7u
XC2N4 tn bank2n cap_cmim w=7u l=7u
XS2 bank2p ft2 bank2n vss sg13_lv_nmos w=64u l=0.13u ng=4

* bit 3
XC3P1 tp bank3p cap_cmim w=7u l=7u
XC3P2 tp bank3p cap_cmim w=7u l=7u
XC3P3 tp bank3p cap_cmim w=7u l=7u
XC3P4 tp bank3p cap_cmim w=7u l=7u
XC3P5 tp bank3p cap_cmim w=7u l=7u
XC3P6 tp bank3p cap_cmim w=7u l=7u
XC3P7 tp bank3p cap_cmim w=7u l=7u
XC3P8 tp bank3p cap_cmim w=7u l=7u
XC3N1 tn bank3n cap_cmim w=7u l=7u
XC3N2 tn bank3n cap_cmim w=7u l=7u
XC3N3 tn bank3n cap_cmim w=7u l=7u
XC3N4 tn bank3n cap_cmim w=7u l=7u
XC3N5 tn bank3n cap_cmim w=7u l=7u
XC3N6 tn bank3n cap_cmim w=7u l=7u
XC3N7 tn bank3n cap_cmim w=7u l=7u
XC3N8 tn bank3n cap_cmim w=7u l=7u
XS3 bank3p ft3 bank3n vss sg13_lv_nmos w=128u l=0.13u ng=8

* bottom-plate keepers
* An open switch would leave its plates floating. A long rsil would add more
* substrate capacitance than a unit, so weak NMOS on vtune hold them at vss.
XK0P bank0p vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK0N bank0n vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK1P bank1p vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK1N bank1n vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK2P bank2p vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK2N bank2n vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK3P bank3p vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XK3N bank3n vtune vss vss sg13_lv_nmos w=0.3u l=1u ng=1

.ends vco_core
