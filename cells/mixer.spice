* passive NMOS switching quad
.subckt mixer tp tn vblo bbp bbn rfp rfn vss

* gate coupling and bias
* 0.43 pF against about 65 fF of quad gate and bias resistor passes 85%
* of the tank swing.
* The 8.4 kohm bias keeps the tank load above 5 kohm a side.
xccp tp lop cap_cmim w=17u l=17u
xccn tn lon cap_cmim w=17u l=17u
xrbp lop vblo vss rsil w=0.5u l=600u
xrbn lon vblo vss rsil w=0.5u l=600u

* quad, about 100 ohm on, near the 75 ohm of the baseband attenuator
xq1 rfp lop bbp vss sg13_lv_nmos w=12u l=0.13u ng=4
xq2 rfn lop bbn vss sg13_lv_nmos w=12u l=0.13u ng=4
xq3 rfn lon bbp vss sg13_lv_nmos w=12u l=0.13u ng=4
xq4 rfp lon bbn vss sg13_lv_nmos w=12u l=0.13u ng=4

.ends mixer
