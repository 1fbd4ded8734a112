* iso_and_x1 clamp: Y with ISO high, VDDV at 0 V, A floating and 1 uA forced into Y
* default for a run by hand; signoff adds the corner's vdd after it
.param vdd=1.2

* supplies in sleep
vvss vss 0 0
vvddv vddv 0 0
viso iso 0 {vdd}

* A floats in sleep. We hold it at vdd through 1 Gohm, the worst case, because then MN0 holds AN
* at VSS, MN1 is surely off and the ISO device alone holds Y against the current.
ra a vdd_a 1g
vvdd_a vdd_a 0 {vdd}

* current forced into Y
iy 0 y dc 1u

xdut a iso y vddv vss iso_and_x1

.control
op
let clamp_mv = v(y) * 1000
print clamp_mv
.endc
.end
