disrev output capacitor: capacitance at -1.0 V

.include ../spice/outcap.spice

* 10 uA into the capacitor from -1.0 V
iin 0 vneg 10u
xdut vneg 0 outcap

.ic v(vneg)=-1.0
.tran 10n 1u

.control
set num_threads=1
save v(vneg)
run
meas tran early find v(vneg) at=0.1u
meas tran late find v(vneg) at=0.9u
let c_out_pf = 10e-6 * 0.8e-6 / (late - early) * 1e12
print c_out_pf
quit
.endc

.end
