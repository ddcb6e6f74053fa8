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
XEA amp_out ibias vss vss sg13_lv_nmos w=8u l=2u ng=2
XEB amp_mirror nbias vss vss sg13_lv_nmos w=8u l=2u ng=2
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

* enable buffer, run = EN and not PD
* The switch gate is about 0.8 pF and EN arrives through about 1 kohm, which
* would take over 1 ns. A nand and an inverter bring the tail up in about
* 0.3 ns. run also drives every other block's enable.
XPDP pd_bar pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XPDN pd_bar pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 en_bar en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XBP1D en_bar pd_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XBN1 en_bar en en_stack vss sg13_lv_nmos w=6u l=0.13u ng=2
XBN1D en_stack pd_bar vss vss sg13_lv_nmos w=6u l=0.13u ng=2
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
XLPU lo_top vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XLRT lo_top lo_copy vss rsil w=0.5u l=284u
XLRB lo_copy vss vss rsil w=0.5u l=113u

* driver gate reference, a pair replica on a fixed tail drop
XDM drv_mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u
XDPD drv_mirror drv_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
XDPO vbdrv drv_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
XDR vbdrv vbdrv drv_source vss sg13_lv_nmos w=0.8u l=0.13u
XDRT drv_source vss vss rsil w=0.5u l=427u

* prescaler clock-pair reference
XCM clk_mirror nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XCPD clk_mirror clk_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XCPO vbclk clk_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XCR vbclk vbclk clk_headroom vss sg13_lv_nmos w=3u l=0.13u ng=1
XCRH clk_headroom vss vss rsil w=0.5u l=145u
XCF vbclk vss cap_cmim w=20u l=20u

.ends bias
