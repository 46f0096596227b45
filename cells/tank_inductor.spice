.subckt tank_inductor tank vsw

* lumped winding, leads to the pins included, q = 10 at 2.44 GHz from a fixed series loss;
* 2.5 nH rather than 1.5 nH, since its parallel loss q*w*l then loads the tank less
.param ltank=2.5n
.param rloss={2*3.14159265*2.44e9*ltank/10}
ltank tank mid {ltank}
rloss mid vsw {rloss}
.ends tank_inductor
