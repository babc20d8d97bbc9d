*------------------------------------------------------------------------------
* ustpa_xfmr.spice  lumped transformer, k 0.75, Q 12
*------------------------------------------------------------------------------
.subckt ustpa_xfmr p1 p2 s1 s2 lp=2n ls=2n

* Q 12 at 2.44 GHz as a series loss
.param fq=2.44e9 qw=12
Rp  p1 pi {2*3.14159265*fq*lp/qw}
Lp  pi p2 {lp}
Rs  s1 si {2*3.14159265*fq*ls/qw}
Ls  si s2 {ls}
Kps Lp Ls 0.75

.ends ustpa_xfmr
