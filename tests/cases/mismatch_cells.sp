* two small cells for the variation tests
.subckt pair vdd vss a b o
N1 o a s vss nmos_lvt nfin=8   $ eight fins
N2 vdd b s vss nmos_lvt
+ nfin=2 m=4
R1 s vss 1k
* a comment line starting with N in its text
NP1 o o vdd vdd pmos_lvt nfin=2 ; two fins
.ends pair
.subckt top vdd vss a b o
X1 vdd vss a b o pair
Nsw o a vss vss nmos_lvt nfin=2
.ends top
.subckt other vdd vss
N9 vdd vdd vss vss nmos_lvt nfin=2
.ends other
