* Whole macro with the controller on kit-cell transistors

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl.spice
.include fixture.spice

* Use KLU, which runs the kit cells about twice as fast as the default solver
* reltol 2e-4 and trtol 3, chosen by measurement (run records, Step control): against reltol 1e-4 it
* takes a quarter less CPU, moves the supply currents by at most 0.9 %, and gives the same codes as the
* event-driven controller at every corner
.options klu reltol=2e-4 trtol=3 bypass=1
