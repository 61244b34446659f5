* Whole macro with the controller's gate netlist in d_cosim

.include ../spice/sar_adc.spice
.include ../build/logic/sar_ctrl_cosim.spice
.include fixture.spice

.options klu reltol=1e-4 trtol=1 bypass=0
