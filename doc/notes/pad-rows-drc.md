# Pad diode rows, first DRC run

Two rules failed on the first DRC run of the new rows:

- pSD.b (0.31 um): the pSD of the two pmos rows facing one drain axis came
  0.30 um apart. A pSD box now spans both rows and the axis between them.
- TM1.b (1.64 um): the last decoupling plate, now a cap_cmim without the
  rfcmim frame, came 1.51 um from the pad spine on TopMetal1. The four plates
  moved 0.33 um west.
