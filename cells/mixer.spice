* passive NMOS switching quad
.subckt mixer tp tn vblo bbp bbn rfp rfn vss

* gate coupling and bias
xccp tp lop cap_cmim w=17u l=17u
xccn tn lon cap_cmim w=17u l=17u
xrbp lop vblo vss rsil w=0.5u l=600u
xrbn lon vblo vss rsil w=0.5u l=600u

* quad
xq1 rfp lop bbp vss sg13_lv_nmos w=12u l=0.13u ng=4
xq2 rfn lop bbn vss sg13_lv_nmos w=12u l=0.13u ng=4
xq3 rfn lon bbp vss sg13_lv_nmos w=12u l=0.13u ng=4
xq4 rfp lon bbn vss sg13_lv_nmos w=12u l=0.13u ng=4

.ends mixer
