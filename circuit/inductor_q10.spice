* lumped inductor, Q = 10 at 2.44 GHz; the default is Ls, which tunes the input near 2.44 GHz
.subckt inductor_q10 a b ind=8.0n
.param rloss={2*3.14159265*2.44e9*ind/10}
l1 a mid {ind}
r1 mid b {rloss}
.ends inductor_q10
