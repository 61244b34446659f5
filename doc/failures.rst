Design failures
===============

Each entry is a fault that a simulation showed while the macro was built, with its cause and the fix. Figures are
from schematic simulations.

Sampling switch
---------------

Large sampling pedestal
   The held top plate was off by -3.3 LSB at ss_cold and -10.7 LSB at ff_hot, with 1.4 LSB of bow over the input
   range. The channel and overlap charge of the switch landed on the top plate, and the bottom plate of the boost
   capacitor was reset while the switch was still opening, which pulled on VIN. The boost capacitor is now cut off
   the gate first (Mlock), its bottom plate is reset about 3 ns after opening, the input device was cut to 1 um, the
   switch to 14 um, and a 10 um thick-oxide dummy with both ends on the top plate takes back most of the charge.

Closing delay too short
   The first RC gave 0.7 ns at ff_hot, because the sheet resistance of another resistor type was used. The resistor
   went to 22 um and the capacitor to 7 x 7 um, which gives 2.4 to 5.3 ns over the corners.

Switch failed to close at ss_cold
   With a 1 um gate pull-down the switch lost its boost charge and stopped up to 170 LSB short. A 10 um pull-down
   (Moff) with Mlock fixed it.

Thin oxide overstressed in the phase logic
   The middle node of the NAND fell to -0.14 V, so one device saw 2.12 V, and coupling pushed two inverter outputs
   16 to 21 mV below VSS. The NAND stack was reordered, and those two inverters are thick oxide.

Rejected dummy variants
   A dummy with its body on the top plate (in a deep n-well) removed the pedestal's slope over VIN but tracked the
   corners badly, -0.9 LSB at ff_hot against +0.3 LSB at ss_cold. A diode-clamped dummy drive failed at ss_cold.
   Both were dropped.

Controller
----------

Every output undriven after synthesis
   Yosys did not know the kit cells and so could not see their pin directions. The Liberty is now read with
   read_liberty -lib before the design.

Fifty-two inverters after flip-flop mapping
   Mapping put one inverter on pd and on clk for each flip-flop, and ABC did not merge them. An opt -purge between
   dfflibmap and abc brought the netlist to 130 cells.

Buses split into escaped ports
   splitnets -ports turned every bus into single-bit ports that the testbench could not connect. Plain splitnets
   keeps the buses.

Wrong decision with a 5 ns time step
   With a maximum step of 5 ns, ngspice switched ctln[1] one state early and 7 of 62 checks failed. The same edge is
   clean at 1 ns and 0.2 ns, so the fault is in the simulator's step control. Every bench that runs the logic keeps
   its maximum step at 1 ns.

Benches
-------

Pedestal misread with the default step control
   The track bench read 0.55 LSB of pedestal at ff_hot instead of 0.29 LSB, because the default truncation control
   stepped over the 0.3 ns fall of the switch gate. The track bench sets trtol=1 and reltol=1e-4, which agrees
   within 0.02 LSB with a run at a 0.02 ns step.

Whole-macro run four times slower than planned
   One whole-macro conversion took 238 s of CPU for each microsecond simulated at tt, against the 40 to 55 s that the
   plan assumed. The kit cells of the controller (about 1,700 transistors) dominate the device evaluation, and the
   default sparse solver spent a third of the time factoring. The whole-macro benches now use KLU with a 1 ns maximum
   step, which gives 60 s a microsecond.

Second code read after the end of the run
   The wake bench read its second code as VALID fell, one clock after the end of the simulated time, and the measure
   failed. The run now ends at 2.62 us.
