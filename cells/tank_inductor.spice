.subckt tank_inductor tank vsw

* lumped, q = 10 at 2.44 GHz from a fixed series loss
.param ltank=1.5n
.param rloss={2*3.14159265*2.44e9*ltank/10}
ltank tank mid {ltank}
rloss mid vsw {rloss}
.ends tank_inductor
