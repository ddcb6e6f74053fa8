* supply decoupling
.subckt decap vdd vss
* 8 x 40 um x 40 um MIM, about 19 pF, holds VDD against the 32 ns pulse load
XC1 vdd vss cap_cmim w=40u l=40u
XC2 vdd vss cap_cmim w=40u l=40u
XC3 vdd vss cap_cmim w=40u l=40u
XC4 vdd vss cap_cmim w=40u l=40u
XC5 vdd vss cap_cmim w=40u l=40u
XC6 vdd vss cap_cmim w=40u l=40u
XC7 vdd vss cap_cmim w=40u l=40u
XC8 vdd vss cap_cmim w=40u l=40u
.ends decap
