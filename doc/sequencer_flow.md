# Sequencer through the stock flow

The wake-up sequencer (rtl/wake_seq.sv) is taken through the kit's stock OpenROAD flow on
sky130hd by flow/seqflow.tcl, with flow/config.mk and the constraints in flow/wake_seq.sdc.
Every OpenROAD step loads two Liberty sets, so the flow repairs and reports both corners:

| corner | Liberty set | used for |
|---|---|---|
| slow | ss, -40 C, 1.60 V | setup |
| fast | ff, -40 C, 1.95 V | hold |

The kit has no sets at the specification's exact ends (1.62 V and 1.98 V). At 1.60 V the slow
cells are slower at -40 C than at 100 C, which is why both sets are the cold ones. A scratch
timing of an earlier layout of this block, with all four ss and ff sets at 1.60 V and 1.95 V
loaded, read the least setup slack at ss -40 C (21.97 ns against 22.31 ns at 100 C) and the
least hold slack at ff -40 C (0.117 ns against 0.131 ns at 100 C).

The clock is 20 MHz with 0.25 ns of setup and 0.10 ns of hold uncertainty, and a 5% derate
on cells and nets in both directions. The outputs must settle within half a cycle of the
edge that moves them. pd and rst_n are asynchronous, so their recovery is timed and their
removal is not.

## Figures

From `signoff sim signoff/cascodeladder.toml seqflow` at commit 20ec22d (1 min 12 s on two
cores):

| figure | value | worst path | corner |
|---|---|---|---|
| route_violations | 0 | | |
| setup_slack_ns | 21.96 | short_q[2] to the pin short[2], against the half-cycle output budget | slow |
| hold_slack_ns | 0.11 | pd_sync[0] to pd_sync[1], the synchroniser | fast |

The worst setup slack between flops is 43.83 ns (count[0] to ready_q, slow). The block has
70 logic cells, 15 of them flops, and 925 um^2 of cells with the taps in a 60 x 60 um core.

The hold figure is the flow's repair margin of 0.1 ns with a little to spare, so it rests
on the flow's own timing. That timing uses one parasitic extraction (the platform's RCX
rules) for both corners, not a minimum and a maximum RC. The flow's GDS is written but is
not checked here. Neither DRC nor LVS is run on it, and the flow's own `make lvs` is not
used.
