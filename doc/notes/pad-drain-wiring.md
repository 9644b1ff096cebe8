# Pad protection drain wiring against the tank

## The drawing

D_P and D_N are drawn as six multi-finger sg13_hv devices at the pad edge,
one device a row, with two rows facing each drain axis:

| diode | rows | device | drain width |
|---|---|---|---|
| D_P | 2 on one axis | sg13_hv_pmos, 46 fingers of 2 um, l = 0.4 um | 184 um |
| D_N | 4 on two axes | sg13_hv_nmos, 22 fingers of 2 um, l = 0.45 um | 176 um |

Each facing pair of drain stripes is bridged on Metal1 across its axis and
rises through one Via1 to a 0.5 um Metal2 bus along the axis. The three
buses end on one Metal2 trunk under the pad spine, which rises to the pad's
TopMetal1 in a single stack (Via2 to TopVia1). Sources, gates and the taps
of each row sit on Metal1 and Metal2 rail buses that end on the vss and vcc
spines at the west end of the rows.

## Wiring on the pad

The block is 205.9 by 68 um (14,001 um2), clean in DRC, matched in LVS, and
extracts 233 fF of wiring in all. The pad carries 40.4 fF to vss and 22.0 fF
to vcc, 62.4 fF together (`signoff extract signoff/pad_protection.toml
pad_protection`, commit 037d42c). The earlier drawing with one drain stack a
unit had 94.1 fF and 54.8 fF.

About 27 fF of the pad's wiring does not depend on the diodes: a build with
two-finger rows in place of the full rows (and the discharge rule set aside
for that build only) still had 23.8 fF to vss and 3.1 fF to vcc from the pad
spine, the trunk and landing, the divider ends, C_C and the edges of C_N's
top-plate rows. The rest is the drain stripes as the PCell draws them and
the bridges and buses.

## Network loss on the extracted block

With L_N at 27 pH and C_C at 2.6 um (10 fF), `signoff run
signoff/pad_protection.toml` (network testbench on the extracted block,
commit 037d42c) gives:

| corner | loss |
|---|---|
| tt | 2.102 dB |
| slow_hot | 2.242 dB |
| slow_cold | 2.203 dB |
| fast_cold | 1.998 dB |
| fast_hot | 2.019 dB |

L_N was swept from 25 to 29 pH in 1 pH steps at every corner (`signoff sim
signoff/pad_protection.toml network --corner C --at l_n=...`), and 27 pH
gives the least worst-corner loss. The driver's own network row reads the
same figures, since its network testbench takes the drawn block. The aim of
2.2 dB is missed by 0.042 dB at slow_hot and 0.003 dB at slow_cold, and the
stretch row (2.0 dB at tt) by 0.102 dB.

C_C trimmed to 1.6 um (about 4 fF) brought the worst corner to 2.211 dB, but
in the whole sign-off run (`signoff run signoff/pa_driver.toml`, commit
987f56a) the CB peak Vce of the compression testbench rose to 2.003 V at
fast_cold against its 2.0 V row, where 2.6 um gives 1.989 V. C_C therefore
stays at 2.6 um.

## Open

The drain trunk and buses between the landing and the diodes are not
recorded as straps, so their inductance in series with the diode capacitance
is not simulated. By the bar formula of `layout/straps.py` the Metal2 trunk
(2 um wide) is 7.7 pH from the landing to the lower D_N axis, 2.4 pH to the
upper one and 2.5 pH to the D_P axis, and the 0.5 um Metal2 buses are 15 pH
(D_N rows, 18.6 um) and 35 pH (D_P rows, 36.2 um) end to end, about a third
of that as they collect current along their length. About 10 pH on D_N and
14 pH on D_P, each of the order of 100 fF, would raise their effective
capacitance at 60 GHz by roughly 15% and 20%. Recording them needs the diodes' drain trunk as a
port of its own, joined to the pad in the top netlist, or wider buses.

Magic extracts every finger as its own device, 180 in all, and with them the
compression testbench took 8 min 51 s at fast_cold and 9 min 18 s at
slow_cold (`signoff sim signoff/pa_driver.toml compression --corner C
--samples 0`, two runs at a time, the pad protection of commit 037d42c),
against 5 minutes in the budget. Fingers of 4 um would halve the devices.
