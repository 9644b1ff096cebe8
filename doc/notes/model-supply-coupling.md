# Model gain off by 0.55 dB through VCC

The first model testbench took each stage's Y from a run of that stage with
the other one idle and terminated in 50 ohm. The cascade of those two
matrices missed the driver's S21 by up to 0.55 dB, against the 0.5 dB of the
model row (`signoff sim signoff/pa_driver.toml model --corner C`, extracted
output stage and pad protection):

| corner | driver S21 | cascade of the idle-stage runs | difference |
|---|---|---|---|
| tt | 15.852 dB | 15.944 dB | +0.092 dB |
| slow_hot | 13.328 dB | 13.798 dB | +0.470 dB |
| slow_cold | 15.676 dB | 16.227 dB | +0.551 dB |
| fast_cold | 17.962 dB | 17.658 dB | -0.304 dB |
| fast_hot | 16.348 dB | 16.115 dB | -0.233 dB |

## Cause

The stages are coupled by more than the interstage node. We split the
whole driver's own netlist at `dout` and joined it again in scratch decks
built from the slow_hot run: joined, it gave the driver's S21 exactly
(13.328 dB). A three-port sweep with a third port on `dout` matched every
entry of the two idle-stage matrices within a few percent except the
driver's Y12, whose in-place value was -2.52 - j10.7 mS against -1.72 -
j9.9 mS alone. That difference alone moves the cascade by 0.26 dB.

The output stage's 60 GHz collector current flows through L_out into VCC,
which the bench feeds through 0.5 nH, so only the on-chip decoupling holds
it. The ripple reaches the driver through its collector feed and through the
bias mirror that feeds its base. With the driver and its mirror on a second
bench supply, and the output stage on its own mirror, S21 read 13.875 dB,
the idle-stage cascade within 0.08 dB. Either change alone moved S21 by
0.02 to 0.04 dB only, so the two paths partly cancel in the driver.

## Fix

The driver's Y now comes from a run with the output stage and the pad
network on `dout`, on the same supply and mirror, with the pad into 50 ohm.
The output stage's input admittance with that load, from the output
stage's own run, is taken off the driver's Y22. The output stage's own run
is unchanged, and the whole driver's sweep is still used for the comparison
alone. The gain error is now at most 0.005 dB at every corner (table in
`doc/model.md`). The testbench prints the idle-stage cascade as
`cascade_alone_db`, so that the size of the coupling stays in view.
