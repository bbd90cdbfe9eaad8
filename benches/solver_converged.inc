* Converged settings for the accuracy runs (make accuracy), in place of solver.inc
.param step_bound = 0.05n
.csparam step_bound = {step_bound}
.csparam session_bound = 0.05n
.csparam session_reltol = 2e-5
.csparam final_bound = 0.05n
.csparam final_reltol = 2e-5
