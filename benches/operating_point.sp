goalband_frontend operating point at the LO crossing
* Run through frontend_measure.operating_point, which finds the devices meant
* to be saturated by their nets and sets op_vectors to their vds, vdsat and id.
.include benches/receiver.spice
.include benches/mission_lo.spice

vsrc src 0 dc 0

.control
* The LO sources start at 1.0 V, so the operating point is the LO crossing.
op
print $op_vectors
print v(x) v(vg_lna) v(vg_p) v(vtail) v(vsw)
.endc
.end
