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

* The clock bench's final run of the whole macro judges its frequency against its own trial, so it
* needs the 0.05% budget and no more: at reltol 1e-3 and a 0.08 ns bound it read within 0.022% of a
* converged run at typ, slow -40 C 2.7 V and fast 125 C 3.6 V, with duty within 0.09 points and gaps
* within 0.017 ns, in about two thirds of the CPU time of the trials' settings (failure note "CI over
* 180 CPU minutes with the ranged ladder"). The trials keep theirs: at this setting the step watch at
* fast saw its periods scatter by more than its 0.05% band.
.csparam final_bound = 0.08n
.csparam final_reltol = 1e-3
