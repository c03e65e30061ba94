helm_current model bench: one operating point of the behavioural model
* the model is loaded by its own control block before the circuit is read
.control
pre_osdi {osdi}
.endc

.model dac helm_current {params}

vdd vdd 0 {vdd}
* the bench pulls the reference current out of iref
iref iref 0 {iref}
vb6 b6 0 {b6}
vb5 b5 0 {b5}
vb4 b4 0 {b4}
vb3 b3 0 {b3}
vb2 b2 0 {b2}
vb1 b1 0 {b1}
vb0 b0 0 {b0}
vrng rng 0 {rng}
* the output current flows into iout, so it leaves vout's positive terminal: I_out = -i(vout)
vout iout 0 {vout}
N1 vdd 0 iref b6 b5 b4 b3 b2 b1 b0 rng iout dac

.control
set num_threads=1
set numdgt=10
op
print i(vout) v(iref)
.endc
.end
