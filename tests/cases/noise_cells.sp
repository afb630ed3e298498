* Cells for the noise bench's flattening tests
.subckt inner a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
Cw y vss 1f
.ends inner

.subckt sized node vdd vss units=1
XMa node node vdd vdd sg13_lv_pmos w={units*0.15u} l=0.13u
.ends sized

.subckt outer in out vdd vss
Xfirst in mid vdd vss inner
Xsecond mid out vdd vss inner
Xload mid vdd vss sized units=3
Rw out far 10
.ends outer

.subckt odd in out vdd vss
Vbad in out 0
.ends odd
