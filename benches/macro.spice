* Whole macro with the controller on kit-cell transistors

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl.spice
.include fixture.spice

* Use KLU, which runs the kit cells about twice as fast as the default solver
* Hold reltol at 1e-4 and trtol at 3, because looser step control moved the comparator's trip point by
* up to 1 LSB from one decision to the next
.options klu reltol=1e-4 trtol=3 bypass=1
