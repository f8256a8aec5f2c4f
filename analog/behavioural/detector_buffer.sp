* ------------------------------------------------------------------------------
* detector_buffer.sp   behavioural detector input buffer
* ------------------------------------------------------------------------------

.subckt detector_buffer in out vdd vss
Bo o vss V = v(vdd)/2*(1+tanh(40*(v(in)-v(vdd)/2)))
Ro o out 100
Co out vss 20f
.ends detector_buffer
