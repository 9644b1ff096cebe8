# Operating point lost on the driver's own Y run

The model testbench stopped at slow_cold in its first run of the driver
alone. ngspice found no operating point: dynamic and true gmin stepping,
source stepping and the transient operating point all failed, after vmax
warnings on the bias mirror's and the ballast's rppd.

## Cause

In that run the driver side's interstage node `dout` had only capacitors
around it: the interstage plate, its wire estimate and the 100 pF DC block
of port 2. In the driver the output stage's base bias holds it, but here it
floated.

## Fix

Port 2 of the driver's own run sits on `dout` without a DC block, so the
port's 50 ohm holds it at 0 V. The interstage plate is linear, so its bias
does not move the Y matrix, and only port 1's DC block is taken out of it.
The driver's loaded run has the output stage's base bias on `dout` and keeps
both DC blocks. Every corner now converges.
