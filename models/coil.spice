* Lumped coils with a quality factor of 10

.subckt coil a b l=1n fq=2.14e9 noisy=1
lcoil a mid {l}
rloss mid b r={0.6283185*fq*l} noisy={noisy}
.ends coil

* The series and parallel resistors are solved together so that Q = 10 at both
* flo and fhi. A series resistor alone would give Q = 24.5 at 5.25 GHz.
.subckt coil_dual a b l=1n flo=2.14e9 fhi=5.25e9 noisy=1
.param wlo={6.283185*flo} whi={6.283185*fhi}
.param gpar={0.1/(wlo+whi)}
.param rsum={0.1*wlo*whi/(wlo+whi)}
.param rsl={(sqrt(1+4*gpar*rsum)-1)/(2*gpar)}
lcoil a mid {l}
rseries mid b r={rsl*l} noisy={noisy}
rshunt a b r={l/gpar} noisy={noisy}
.ends coil_dual
