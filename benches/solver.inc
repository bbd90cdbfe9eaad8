* Transient step bound and trial tolerance of the benches that measure the ring
* The method and tolerance are set in the configuration's [spice] options. The starved stages' slow
* edges set the bound: at 0.5 ns the macro read 0.25% low at typ, at 0.15 ns within 0.05% of a
* converged run at every corner ("Numerical accuracy", doc/).
.param step_bound = 0.15n
.csparam step_bound = {step_bound}

* At the sign-off's reltol of 1e-3 single periods scatter by 0.09% and cycle means of vdd_int by
* 0.05 mV, as wide as the trim trials' settle checks, so the trials tighten it for their own circuit.
.csparam trial_reltol = 1e-4
