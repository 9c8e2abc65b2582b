*----------------------------------------------------------------------
* lsdrv.spice  level-shifting gate driver on pumped rails
*----------------------------------------------------------------------
.subckt lsdrv vdd vss in hi lo out

* input inverter, minimum size
xinvp inb in  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn inb in  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs, strong enough to flip the latch with hi at 3 vdd
xpdx x in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdy y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch, weak and 1 um long
xlatx x y hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlaty y x hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keepers, small
* The low side stays held until the other side has fallen, so that the
* falling side cannot kick it below vss and stress the latch gates.
xkeepx x y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeepy y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, about 1 ns into three charge-switch gates
xoutp out x hi hi  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn out x lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold at lo, small
* This path holds out at lo while hi equals lo (the other half charging)
* or lies below it (start-up), where the output NMOS has no gate drive.
xhold out y lo out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lsdrv
