* Lone capacitors on resistors, each buffered to an output by a unity-gain source

* s1 (10 fF) and s2 (20 fF) rest at vss
.subckt pair y1 y2 vdd vss
R1 s1 vss 1g
C1 s1 vss 10f
E1 y1 vss s1 vss 1
R2 s2 vss 1g
C2 s2 vss 20f
E2 y2 vss s2 vss 1
.ends pair

* the same with the capacitors swapped
.subckt pair_swapped y1 y2 vdd vss
R1 s1 vss 1g
C1 s1 vss 20f
E1 y1 vss s1 vss 1
R2 s2 vss 1g
C2 s2 vss 10f
E2 y2 vss s2 vss 1
.ends pair_swapped

* s_low rests at vss, s_high at vdd, s_mid halfway on a divider with no output
.subckt polarity y1 y2 vdd vss
R1 s_low vss 1g
C1 s_low vss 10f
E1 y1 vss s_low vss 1
R2 s_high vdd 1g
C2 s_high vss 10f
E2 y2 vss s_high vss 1
R3 s_mid vdd 1g
R4 s_mid vss 1g
C3 s_mid vss 2p
.ends polarity

* s1 upsets; s_big holds 10 pC within the window; s_small leaves it near 112 fC
.subckt quiet y1 vdd vss
R1 s1 vss 1g
C1 s1 vss 10f
E1 y1 vss s1 vss 1
R2 s_big vss 1g
C2 s_big vss 2p
R3 s_small vss 1g
C3 s_small vss 10f
.ends quiet

* s1 (200 fF) upsets near 120 fC, and s_small leaves the window near 56 fC
.subckt short y1 vdd vss
R1 s1 vss 1g
C1 s1 vss 200f
E1 y1 vss s1 vss 1
R3 s_small vss 1g
C3 s_small vss 5f
.ends short

* no output ever moves
.subckt deaf y1 vdd vss
R1 s1 vss 1g
C1 s1 vss 2p
R2 y1 vss 1k
.ends deaf
