* S1, S2 and the reference switches, six hold switches
* A switch conducts while its gate drive is low: PHI1N in phase 1, PHI2N in
* phase 2. Each held diffusion faces the capacitor or the nulling input.
.subckt azamp_switch INP INN NULL_INN NULL_OUT HOLD_N REF_N HOLD_M REF_M VREF PHI1N PHI2N VDD
XS1A INP NULL_INN PHI1N VDD holdsw
XS1B INN NULL_INN PHI2N VDD holdsw
XS2A NULL_OUT HOLD_N PHI1N VDD holdsw
XS2B NULL_OUT HOLD_M PHI2N VDD holdsw
XSRN VREF REF_N PHI1N VDD holdsw
XSRM VREF REF_M PHI2N VDD holdsw
.ends
