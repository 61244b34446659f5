* Whole macro with the controller on kit-cell transistors

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl.spice
.include fixture.spice

* Use KLU, which runs the kit cells about twice as fast as the default solver
* reltol 1e-4 and trtol 3, chosen by measurement (run records, Step control). With the redesigned comparator,
* which integrates for up to 6 ns at ss_cold, reltol 2e-4 put one ss_cold code 2 LSB from the event-driven
* controller's (920 against 918). 1e-4 and 5e-5 both give 918 and the same four codes there, with the VDD
* current 0.2 % apart, and 1e-4 takes about 13 % less CPU
.options klu reltol=1e-4 trtol=3 bypass=1
