* netlist with one fault of each kind the rules look for
.subckt inner a b
r1 a b 1k
c1 a b 1p
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ad=1p ps=1u pd=1u
xm2 a b 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ad=1p
xcopy a b inner m=2
xm3 a b 0 0 nokit_nmos w=1u l=0.13u as=1p ad=1p ps=1u pd=1u
.ends
