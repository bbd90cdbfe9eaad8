* Transient settings of the benches that measure the ring
* The method and tolerance of the decks are the configuration's [spice] options. The starved
* stages' slow edges set the step bound: at 0.5 ns the macro read 0.25% low at typ, at 0.15 ns within
* 0.05% of a converged run at every corner ("Numerical accuracy", doc/).
.param step_bound = 0.15n
.csparam step_bound = {step_bound}

* The trim search and the model's fits judge frequencies to a few hundredths of a percent, so their
* sessions run at a tighter bound and reltol. At 1e-3 single periods also scatter by 0.09% and cycle
* means of vdd_int by 0.05 mV, as wide as the trials' settle checks.
.csparam session_bound = 0.12n
.csparam session_reltol = 1e-4
