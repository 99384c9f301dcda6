wadband coil models: quality factor at both bands
.include $ROOT/models/coil.spice

* Each coil is driven alone, and Q is the ratio of reactance to resistance of its impedance.
vlo a_lo 0 dc 0 ac 1
xlo a_lo 0 coil l=13.9n fq=2.14e9
vdual a_dual 0 dc 0 ac 1
xdual a_dual 0 coil_dual l=9.28n

.control
set num_threads=1
ac lin 1 2.14e9 2.14e9
let z = -1/i(vdual)
let q = imag(z)/real(z)
set q_dual_lo = "$&q"
let z = -1/i(vlo)
let q = imag(z)/real(z)
set q_single_lo = "$&q"

ac lin 1 5.25e9 5.25e9
let z = -1/i(vdual)
let q = imag(z)/real(z)
set q_dual_hi = "$&q"
let z = -1/i(vlo)
let q = imag(z)/real(z)
set q_single_hi = "$&q"

echo "q_single_lo = $q_single_lo"
echo "q_single_at_hi = $q_single_hi"
echo "q_dual_lo = $q_dual_lo"
echo "q_dual_hi = $q_dual_hi"
.endc
.end
