* ------------------------------------------------------------------------------
* sr_latch.spice      cross-coupled NAND2 decision latch
* ------------------------------------------------------------------------------

* q rises when set_n falls (outn, inp > inn) and falls when reset_n falls.
* Both comparator outputs land on the bottom NMOS of their gate, so outp and
* outn see the same load and the same kickback from the latch.
.subckt sr_latch set_n reset_n q q_n vdd vss

* ------------------------------------------------------------------------------
* q = nand(set_n, q_n)
* ------------------------------------------------------------------------------
xpq_set   q      set_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds a static state only
xpq_fb    q      q_n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xnq_fb    q      q_n    nq     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71   $ minimum, shared stripe to nq
xnq_set   nq     set_n  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42   $ minimum, comparator load about 1 fF

* ------------------------------------------------------------------------------
* q_n = nand(reset_n, q)
* ------------------------------------------------------------------------------
xpqn_rst  q_n    reset_n vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xpqn_fb   q_n    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xnqn_fb   q_n    q      nqn    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71   $ minimum, shared stripe to nqn
xnqn_rst  nqn    reset_n vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42   $ minimum, mirrors xnq_set

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
cw_q      q      vss    1f     $ cross-couple route, about 10 um
cw_q_n    q_n    vss    1f     $ cross-couple route, about 10 um

.ends sr_latch
