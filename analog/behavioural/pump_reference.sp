* ------------------------------------------------------------------------------
* pump_reference.sp   behavioural pump reference, current in microamps as volts
* ------------------------------------------------------------------------------

.subckt pump_reference rclk ibias vdd vss
Rb ibias vss 1k
Ib vss ibias 20u
.ends pump_reference
