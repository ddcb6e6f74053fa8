* Bias references and the VCO tail

.subckt bias vdd vss ibias en pd tail nbias vblo vbclk vbdrv run

* reference diode, always on
XMD ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* nbias buffer
* When EN closes the tail switches, the tails give about 0.9 pC of channel
* charge back to nbias. The shunt diode takes it away in about 0.7 ns, and a
* slow loop holds nbias at the reference diode's voltage.
* The error amplifier has no tail, so it works at 1.08 V with both inputs at
* one diode voltage. Its mismatch moves nbias by 1.9 mV sigma (bias_loop
* bench, 20 samples at tt, schematic).
XEA amp_out ibias amp_common vss sg13_lv_nmos w=8u l=2u ng=2
XEB amp_mirror nbias amp_common vss sg13_lv_nmos w=8u l=2u ng=2
XEF amp_common pd_bar vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* mirror at 12 um^2 a device, because a smaller one gave half of the offset
XEPD amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XEPO amp_out amp_mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* dominant pole, well below the 50 ohm / 14 pF of nbias
XEC amp_out vdd cap_cmim w=20u l=20u
XSRC nbias amp_out vdd vdd sg13_lv_pmos w=160u l=0.25u ng=16
* 40 tail units, 2 mA
XSH nbias nbias vss vss sg13_lv_nmos w=160u l=0.5u ng=40

* VCO tail mirror, k = 200
XMT mirror nbias vss vss sg13_lv_nmos w=800u l=0.5u ng=200

* power-down
* PD opens the amplifier's foot and pulls its output and mirror to VDD, so the
* source is off, and the clamp holds nbias, every tail and every replica leg
* at VSS. IBIAS keeps flowing in its own diode.
* The replica mirrors' PMOS gates are pulled up as well, because left to
* themselves they creep towards VDD on their own subthreshold current.
XPBP pd_on pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XPBN pd_on pd_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XEU amp_out pd_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
XEM amp_mirror pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XNC nbias pd_on vss vss sg13_lv_nmos w=4u l=0.13u
XLU lo_mirror pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XDU drv_mirror pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XCU clk_mirror pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u

* line clamps
* A line left to its replica diode decays for microseconds, and its coupling
* capacitors to the tank and the first divider's outputs charge from VDD all
* that time (about 10 uA 15 to 25 ns after PD at tt, schematic). The clamps
* empty the lines at once.
XLC vblo pd_on vss vss sg13_lv_nmos w=1u l=0.13u
XDC vbdrv pd_on vss vss sg13_lv_nmos w=1u l=0.13u
XCC vbclk pd_on vss vss sg13_lv_nmos w=1u l=0.13u

* wake timer
* PD holds the timer at VDD. When PD falls, a fifth of IBIAS ramps it down,
* through a stack of five reference devices so that the ratio holds at every
* corner, and boost stays high until the timer is near VDD/2. Each replica leg
* has a scaled copy, switched on at its mirror gate, that drives the line
* through a transmission gate while boost is high. The copy sits at the
* line's own voltage, so opening the gate leaves the line where it is.
XTU timer pd_bar vdd vdd sg13_lv_pmos w=4u l=0.13u
XTS timer pd_bar timer_foot vss sg13_lv_nmos w=1u l=0.13u
XTM1 timer_foot ibias timer_m1 vss sg13_lv_nmos w=4u l=0.5u
XTM2 timer_m1 ibias timer_m2 vss sg13_lv_nmos w=4u l=0.5u
XTM3 timer_m2 ibias timer_m3 vss sg13_lv_nmos w=4u l=0.5u
XTM4 timer_m3 ibias timer_m4 vss sg13_lv_nmos w=4u l=0.5u
XTM5 timer_m4 ibias vss vss sg13_lv_nmos w=4u l=0.5u
XTC timer vss cap_cmim w=28u l=28u
XTIP timer_nand timer vdd vdd sg13_lv_pmos w=1u l=0.13u
XTIQ timer_nand pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XTIN timer_nand timer timer_stack vss sg13_lv_nmos w=1u l=0.13u
XTIR timer_stack pd_bar vss vss sg13_lv_nmos w=1u l=0.13u
XTAP timer_and timer_nand vdd vdd sg13_lv_pmos w=1u l=0.13u
XTAN timer_and timer_nand vss vss sg13_lv_nmos w=0.5u l=0.13u
XTBP boost_bar timer_and vdd vdd sg13_lv_pmos w=2u l=0.13u
XTBN boost_bar timer_and vss vss sg13_lv_nmos w=1u l=0.13u
XTOP boost boost_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
XTON boost boost_bar vss vss sg13_lv_nmos w=1u l=0.13u

* copy switches
* The copies follow boost two gates later, so each copy is already cut off
* from its line when its current stops.
XTCP copy_off boost vdd vdd sg13_lv_pmos w=1u l=0.13u
XTCN copy_off boost vss vss sg13_lv_nmos w=0.5u l=0.13u
XTFP copy_on copy_off vdd vdd sg13_lv_pmos w=1u l=0.13u
XTFN copy_on copy_off vss vss sg13_lv_nmos w=0.5u l=0.13u

* wake release
* run waits for the timer rather than for boost, because boost only rises a
* few gates after PD falls, and a nand fed from it would pass one pulse of run
* while PD falls with EN high. The timer already sits at VDD with PD high.
* ready = not (PD or (timer and ready_bar)) is a latch, so supply steps from
* the starting tails cannot toggle it while the slow timer crosses its
* threshold, and it is cleared only by PD.
* timer inputs: long devices, so that the gate draws little on the slow ramp,
* and a threshold about 70 mV under boost's at every corner, so that the tails
* start 7 to 9 ns after the copies have let go of the lines (bias cell alone)
XRPD ready_top pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XRPT ready timer ready_top vdd sg13_lv_pmos w=1.5u l=1u
XRPH ready ready_bar ready_top vdd sg13_lv_pmos w=2u l=0.13u
XRND ready pd vss vss sg13_lv_nmos w=1u l=0.13u
XRNT ready timer ready_stack vss sg13_lv_nmos w=0.5u l=1u
XRNH ready_stack ready_bar vss vss sg13_lv_nmos w=1u l=0.13u
XRIP ready_bar ready vdd vdd sg13_lv_pmos w=1u l=0.13u
XRIN ready_bar ready vss vss sg13_lv_nmos w=0.5u l=0.13u
* drives the enable nand's 14 um of gate in about 30 ps
XRBP awake ready_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
XRBN awake ready_bar vss vss sg13_lv_nmos w=1u l=0.13u

* enable buffer, run = EN and awake
* The switch gate is about 0.8 pF and EN arrives through about 1 kohm, which
* would take over 1 ns. A nand and an inverter bring the tail up in about
* 0.3 ns. run also drives every other block's enable.
XPDP pd_bar pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XPDN pd_bar pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 en_bar en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XBP1D en_bar awake vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XBN1 en_bar en en_stack vss sg13_lv_nmos w=6u l=0.13u ng=2
XBN1D en_stack awake vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XBP2 run en_bar vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
XBN2 run en_bar vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* enable switch on the mirror drain
* Sized for under 30 mV at balance. Once the tank swings, the common source
* rises and the drop grows to about 60 mV, where the mirror has headroom.
XSW tail run mirror vss sg13_lv_nmos w=1200u l=0.13u ng=120

* quad gate reference
* A quad-type switch carries 20 uA on a x16 copy of the baseband attenuator,
* so vblo tracks one threshold above the baseband high level at every corner.
XLM lo_mirror nbias vss vss sg13_lv_nmos w=1.6u l=0.5u
XLPD lo_mirror lo_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
XLPO vblo lo_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u
XLR vblo vblo lo_copy vss sg13_lv_nmos w=12u l=0.13u ng=4
XLPU lo_top pd_on vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XLRT lo_top lo_copy vss rsil w=0.5u l=284u
XLRB lo_copy vss vss rsil w=0.5u l=113u

* wake copy, four legs
* Every copy is made of the leg's own units, resistors included, because a
* wider rsil is not an exact multiple and left vbdrv 5.6 mV off at ff_cold.
XLGN lo_mirror copy_on lo_boost_gate vss sg13_lv_nmos w=1u l=0.13u
XLGP lo_mirror copy_off lo_boost_gate vdd sg13_lv_pmos w=1u l=0.13u
XLGU lo_boost_gate copy_on vdd vdd sg13_lv_pmos w=1u l=0.13u
XLPOC lo_boost lo_boost_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XLRC lo_boost lo_boost lo_boost_copy vss sg13_lv_nmos w=48u l=0.13u ng=16
XLPUC lo_boost_top copy_off vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XLRTC1 lo_boost_top lo_boost_copy vss rsil w=0.5u l=284u
XLRTC2 lo_boost_top lo_boost_copy vss rsil w=0.5u l=284u
XLRTC3 lo_boost_top lo_boost_copy vss rsil w=0.5u l=284u
XLRTC4 lo_boost_top lo_boost_copy vss rsil w=0.5u l=284u
XLRBC1 lo_boost_copy vss vss rsil w=0.5u l=113u
XLRBC2 lo_boost_copy vss vss rsil w=0.5u l=113u
XLRBC3 lo_boost_copy vss vss rsil w=0.5u l=113u
XLRBC4 lo_boost_copy vss vss rsil w=0.5u l=113u
XLSN vblo boost lo_boost vss sg13_lv_nmos w=2u l=0.13u
XLSP vblo boost_bar lo_boost vdd sg13_lv_pmos w=2u l=0.13u

* driver gate reference, a pair replica on a replica of the tail stack
* The leg stands for the driver at 9.3 mA (pair 4.7 mA a side, switch with
* its gate at VDD, 290 tail units). Half of its current comes through rsil
* from VDD, so the tail runs lower where the loads are high and the supply
* low, which is where the pair runs out of headroom (ss_hot and
* ff_lowv_hot_wcs). With the PMOS alone ff_lowv_hot_wcs was 32 mV short.
XDM drv_mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u
* low density, for a saturation voltage well under VDD minus vbdrv
XDPD drv_mirror drv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* two legs' worth, 100 uA, because the line carries the pair's 7 pF of
* coupling capacitors and one leg settled them 60 ns after the wake copy let go
XDPO vbdrv drv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XDPU drv_top pd_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XDRX1 drv_top vbdrv vss rsil w=0.5u l=1300u
XDRX2 drv_top vbdrv vss rsil w=0.5u l=1300u
XDR vbdrv vbdrv drv_source vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XDRS drv_source vdd drv_stack vss sg13_lv_nmos w=5.4u l=0.13u ng=2
XDRT drv_stack nbias vss vss sg13_lv_nmos w=12.4u l=0.5u ng=2
XDF vbdrv vss cap_cmim w=20u l=20u

* wake copy, twenty-four single legs
* The pair's gates hang on vbdrv through 3.5 pF coupling capacitors, so the
* copy must charge about 7 pF. Eight legs left vbdrv 5% low when boost ended
* and 168 ns to settle at ss_hot (wake deck).
XDGN drv_mirror copy_on drv_boost_gate vss sg13_lv_nmos w=1u l=0.13u
XDGP drv_mirror copy_off drv_boost_gate vdd sg13_lv_pmos w=1u l=0.13u
XDGU drv_boost_gate copy_on vdd vdd sg13_lv_pmos w=1u l=0.13u
XDPOC drv_boost drv_boost_gate vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48
XDPUC drv_boost_top copy_off vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24
XDRXC1 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC2 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC3 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC4 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC5 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC6 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC7 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC8 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC9 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC10 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC11 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC12 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC13 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC14 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC15 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC16 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC17 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC18 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC19 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC20 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC21 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC22 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC23 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRXC24 drv_boost_top drv_boost vss rsil w=0.5u l=1300u
XDRC drv_boost drv_boost drv_boost_source vss sg13_lv_nmos w=43.2u l=0.13u ng=24
XDRSC drv_boost_source vdd drv_boost_stack vss sg13_lv_nmos w=64.8u l=0.13u ng=24
XDRTC drv_boost_stack nbias vss vss sg13_lv_nmos w=148.8u l=0.5u ng=24
XDSN vbdrv boost drv_boost vss sg13_lv_nmos w=24u l=0.13u ng=6
XDSP vbdrv boost_bar drv_boost vdd sg13_lv_pmos w=24u l=0.13u ng=6

* prescaler clock-pair reference
XCM clk_mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XCPD clk_mirror clk_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XCPO vbclk clk_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XCR vbclk vbclk clk_headroom vss sg13_lv_nmos w=3u l=0.13u ng=1
XCRH clk_headroom vss vss rsil w=0.5u l=145u
XCF vbclk vss cap_cmim w=20u l=20u

* wake copy, two legs
XCGN clk_mirror copy_on clk_boost_gate vss sg13_lv_nmos w=1u l=0.13u
XCGP clk_mirror copy_off clk_boost_gate vdd sg13_lv_pmos w=1u l=0.13u
XCGU clk_boost_gate copy_on vdd vdd sg13_lv_pmos w=1u l=0.13u
XCPOC clk_boost clk_boost_gate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
XCRC clk_boost clk_boost clk_boost_headroom vss sg13_lv_nmos w=6u l=0.13u ng=2
XCRHC1 clk_boost_headroom vss vss rsil w=0.5u l=145u
XCRHC2 clk_boost_headroom vss vss rsil w=0.5u l=145u
XCSN vbclk boost clk_boost vss sg13_lv_nmos w=4u l=0.13u
XCSP vbclk boost_bar clk_boost vdd sg13_lv_pmos w=4u l=0.13u

.ends bias
