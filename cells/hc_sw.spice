* hc_sw: source-shifted switches on the summing node
* Every gate is 0 V when off, so an off switch at vcm has Vgs = -1.5 V. What is left on sum
* is the junction leakage of the diffusions, so each one is as small as its job allows.
* Sizes from sizing/hc_sw.py.
.subckt hc_sw iin sum out crt vcm rst rst_b in_en in_en_b s1 s2 vss

* input
XMsin iin in_en sum vss sg13_hv_nmos w=1u l=0.45u ng=1  $ both diffusions leak while integrating; 4.2 kohm at slow_cold, 4 uA drops 17 mV
XMsp iin in_en_b vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=2  $ 2.8 kohm at slow_cold; settles 65 pF in 1.8 us at ss, 55 C, inside the 24-clock reset hold; iin on the shared drain

* reset T-switch, mid held at vcm while open
XMt1 sum rst mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ smallest; Cf bypasses it at high frequency, reset settles in tens of ns
XMt2 mid rst out vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ matches Mt1
XMt3 mid rst_b vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds mid against fA only

* reference array right plate
XMs2 sum s2 crt vss sg13_hv_nmos w=1u l=0.45u ng=2  $ 4.2 kohm x 1.15 pF = 5 ns at slow_cold; sum on the shared drain
XMs1 vcm s1 crt vss sg13_hv_nmos w=1u l=0.45u ng=2  $ mirrors S2, so their gate overlaps cancel in the charge; 4.8 ns with 1.15 pF
.ends hc_sw
