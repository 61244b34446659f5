* Whole macro with the controller on kit-cell transistors

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl.spice
.include fixture.spice

* Use KLU, which runs the kit cells about twice as fast as the default solver
* reltol 5e-5 and trtol 3, as in the event-driven controller's benches (run records, Step control). With the
* redesigned comparator, which integrates for up to 6 ns at ss_cold, reltol 2e-4 put one ss_cold code 2 LSB
* from the event-driven controller's (920 against 918), and 5e-5 gives 918 there for about 45 % more CPU
.options klu reltol=5e-5 trtol=3 bypass=1
