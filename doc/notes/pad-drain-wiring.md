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
extracts 249 fF of wiring in all. The pad carries 40.3 fF to vss and 22.6 fF
to vcc, 62.9 fF together (`signoff extract signoff/pad_protection.toml
pad_protection`, commit 69ad455). The earlier drawing with one drain stack a
unit had 94.1 fF and 54.8 fF.

About 27 fF of the 62.9 fF does not depend on the diodes: a build with
two-finger rows in place of the full rows (and the discharge rule set aside
for that build only) still had 23.8 fF to vss and 3.1 fF to vcc from the pad
spine, the trunk and landing, the divider ends, C_C and the edges of C_N's
top-plate rows. The rest is the drain stripes as the PCell draws them and
the bridges and buses.

## Network loss on the extracted block

With L_N retuned to 27 pH, `signoff run signoff/pad_protection.toml` (network
testbench on the extracted block) gives:

| corner | loss | network S11 |
|---|---|---|
| tt | 2.055 dB | -13.5 dB |
| slow_hot | 2.175 dB | -12.8 dB |
| slow_cold | 2.141 dB | -13.0 dB |
| fast_cold | 1.967 dB | -13.9 dB |
| fast_hot | 1.985 dB | -13.8 dB |

L_N was swept from 25 to 28 pH in 1 pH steps at every corner (`signoff sim
signoff/pad_protection.toml network --corner C --at l_n=...`), and 27 pH
gives the least worst-corner loss. The driver's own network row reads the
same figures, since its network testbench now takes the drawn block. The
stretch row (2.0 dB at tt) is missed by 0.055 dB. C_C stays at 10 fF as the
trim.

## Open

The drain trunk and buses between the landing and the diodes (Metal2 about
17 um of trunk and 37 um buses) are not recorded as straps, so their few pH
in series with the diode capacitance are not simulated.
