.subckt divider clk p0 p1 p2 s0 s1 rst div vdd vss

* PRESCALER
xprescaler clk mc rst count vdd vss prescaler

* START AFTER RESET
* The counter clock stops in reset, so the counters can't be cleared through it. init is set by rst and cleared by
* the first counter clock edge after rst falls: that edge loads P and S, and until it mc stays low.
Ncountb_p countb count vdd vdd pmos_lvt nfin=1 l=21n
Ncountb_n countb count vss vss nmos_lvt nfin=1 l=21n
Nclear_p1 clear_x countb vdd vdd pmos_lvt nfin=2 l=21n
Nclear_p2 clear rst clear_x vdd pmos_lvt nfin=2 l=21n
Nclear_n1 clear countb vss vss nmos_lvt nfin=1 l=21n
Nclear_n2 clear rst vss vss nmos_lvt nfin=1 l=21n
Ninitb_p1 initb_x rst vdd vdd pmos_lvt nfin=2 l=21n
Ninitb_p2 initb init initb_x vdd pmos_lvt nfin=2 l=21n
Ninitb_n1 initb rst vss vss nmos_lvt nfin=1 l=21n
Ninitb_n2 initb init vss vss nmos_lvt nfin=1 l=21n
Ninit_p1 init_x clear vdd vdd pmos_lvt nfin=2 l=21n
Ninit_p2 init initb init_x vdd pmos_lvt nfin=2 l=21n
Ninit_n1 init clear vss vss nmos_lvt nfin=1 l=21n
Ninit_n2 init initb vss vss nmos_lvt nfin=1 l=21n

* P COUNTER
* Counts down from P. The edge after the count of 1 reloads P and S together.
xc0 count c0b load p0 c0 c0b vdd vss load_flop
xc1 count next1 load p1 c1 c1b vdd vss load_flop
xc2 count next2 load p2 c2 c2b vdd vss load_flop
* next1 = c1 xnor c0
Nnext1_p1 next1_x c1 vdd vdd pmos_lvt nfin=2 l=21n
Nnext1_p2 next1_x c0b vdd vdd pmos_lvt nfin=2 l=21n
Nnext1_p3 next1 c1b next1_x vdd pmos_lvt nfin=2 l=21n
Nnext1_p4 next1 c0 next1_x vdd pmos_lvt nfin=2 l=21n
Nnext1_n1 next1 c1 next1_u vss nmos_lvt nfin=2 l=21n
Nnext1_n2 next1_u c0b vss vss nmos_lvt nfin=2 l=21n
Nnext1_n3 next1 c1b next1_w vss nmos_lvt nfin=2 l=21n
Nnext1_n4 next1_w c0 vss vss nmos_lvt nfin=2 l=21n
* next2 = c2 and (c1 or c0)
Nnext2_p1 next2_x c1b vdd vdd pmos_lvt nfin=2 l=21n
Nnext2_p2 next2_x c0b vdd vdd pmos_lvt nfin=2 l=21n
Nnext2_p3 next2 c2b next2_x vdd pmos_lvt nfin=2 l=21n
Nnext2_n1 next2 c1b next2_u vss nmos_lvt nfin=1 l=21n
Nnext2_n2 next2_u c0b vss vss nmos_lvt nfin=1 l=21n
Nnext2_n3 next2 c2b vss vss nmos_lvt nfin=1 l=21n
* lastb = not (count is 1), load = count is 1 or init
Nlastb_p1 lastb c0 vdd vdd pmos_lvt nfin=1 l=21n
Nlastb_p2 lastb c1b vdd vdd pmos_lvt nfin=1 l=21n
Nlastb_p3 lastb c2b vdd vdd pmos_lvt nfin=1 l=21n
Nlastb_n1 lastb c0 lastb_x vss nmos_lvt nfin=2 l=21n
Nlastb_n2 lastb_x c1b lastb_y vss nmos_lvt nfin=2 l=21n
Nlastb_n3 lastb_y c2b vss vss nmos_lvt nfin=2 l=21n
Nload_p1 load lastb vdd vdd pmos_lvt nfin=2 l=21n
Nload_p2 load initb vdd vdd pmos_lvt nfin=2 l=21n
Nload_n1 load lastb load_x vss nmos_lvt nfin=2 l=21n
Nload_n2 load_x initb vss vss nmos_lvt nfin=2 l=21n

* S COUNTER
* Counts down from S and stops at 0. mc is high while the count is not 0, and the prescaler acts on it one
* prescaler cycle later, through its retiming flop.
xs0 count next3 load s0 w0 w0b vdd vss load_flop
xs1 count next4 load s1 w1 w1b vdd vss load_flop
* next3 = w1 and not w0
Nnext3_p1 next3_x w0 vdd vdd pmos_lvt nfin=2 l=21n
Nnext3_p2 next3 w1b next3_x vdd pmos_lvt nfin=2 l=21n
Nnext3_n1 next3 w0 vss vss nmos_lvt nfin=1 l=21n
Nnext3_n2 next3 w1b vss vss nmos_lvt nfin=1 l=21n
* next4 = w1 and w0
Nnext4_p1 next4_x w1b vdd vdd pmos_lvt nfin=2 l=21n
Nnext4_p2 next4 w0b next4_x vdd pmos_lvt nfin=2 l=21n
Nnext4_n1 next4 w1b vss vss nmos_lvt nfin=1 l=21n
Nnext4_n2 next4 w0b vss vss nmos_lvt nfin=1 l=21n
* spent = count is 0, mc = not spent and not init
Nspent_p1 spent_x w0 vdd vdd pmos_lvt nfin=2 l=21n
Nspent_p2 spent w1 spent_x vdd pmos_lvt nfin=2 l=21n
Nspent_n1 spent w0 vss vss nmos_lvt nfin=1 l=21n
Nspent_n2 spent w1 vss vss nmos_lvt nfin=1 l=21n
Nmc_p1 mc_x spent vdd vdd pmos_lvt nfin=2 l=21n
Nmc_p2 mc init mc_x vdd pmos_lvt nfin=2 l=21n
Nmc_n1 mc spent vss vss nmos_lvt nfin=1 l=21n
Nmc_n2 mc init vss vss nmos_lvt nfin=1 l=21n

* OUTPUT
* div rises one counter clock edge after the reload, so each period starts together with the swallows that its
* reload set up. period is cleared at the first edge after reset, and div stays low while init is high.
xlead count load vss vss lead leadb vdd vss load_flop
xperiod count lead init vss period periodb vdd vss load_flop
Ndiv_p1 div_x periodb vdd vdd pmos_lvt nfin=4 l=21n
Ndiv_p2 div init div_x vdd pmos_lvt nfin=4 l=21n
Ndiv_n1 div periodb vss vss nmos_lvt nfin=2 l=21n
Ndiv_n2 div init vss vss nmos_lvt nfin=2 l=21n

* WIRE LOADS
Cw_mc mc vss {0.15f*wire_scale}
Cw_count count vss {0.15f*wire_scale}
Cw_countb countb vss {0.15f*wire_scale}
Cw_clear clear vss {0.15f*wire_scale}
Cw_clear_x clear_x vss {0.15f*wire_scale}
Cw_initb initb vss {0.15f*wire_scale}
Cw_initb_x initb_x vss {0.15f*wire_scale}
Cw_init init vss {0.15f*wire_scale}
Cw_init_x init_x vss {0.15f*wire_scale}
Cw_c0 c0 vss {0.15f*wire_scale}
Cw_c0b c0b vss {0.15f*wire_scale}
Cw_c1 c1 vss {0.15f*wire_scale}
Cw_c1b c1b vss {0.15f*wire_scale}
Cw_c2 c2 vss {0.15f*wire_scale}
Cw_c2b c2b vss {0.15f*wire_scale}
Cw_next1 next1 vss {0.15f*wire_scale}
Cw_next1_x next1_x vss {0.15f*wire_scale}
Cw_next1_u next1_u vss {0.15f*wire_scale}
Cw_next1_w next1_w vss {0.15f*wire_scale}
Cw_next2 next2 vss {0.15f*wire_scale}
Cw_next2_x next2_x vss {0.15f*wire_scale}
Cw_next2_u next2_u vss {0.15f*wire_scale}
Cw_lastb lastb vss {0.15f*wire_scale}
Cw_lastb_x lastb_x vss {0.15f*wire_scale}
Cw_lastb_y lastb_y vss {0.15f*wire_scale}
Cw_load load vss {0.15f*wire_scale}
Cw_load_x load_x vss {0.15f*wire_scale}
Cw_w0 w0 vss {0.15f*wire_scale}
Cw_w0b w0b vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_w1b w1b vss {0.15f*wire_scale}
Cw_next3 next3 vss {0.15f*wire_scale}
Cw_next3_x next3_x vss {0.15f*wire_scale}
Cw_next4 next4 vss {0.15f*wire_scale}
Cw_next4_x next4_x vss {0.15f*wire_scale}
Cw_spent spent vss {0.15f*wire_scale}
Cw_spent_x spent_x vss {0.15f*wire_scale}
Cw_mc_x mc_x vss {0.15f*wire_scale}
Cw_lead lead vss {0.15f*wire_scale}
Cw_leadb leadb vss {0.15f*wire_scale}
Cw_period period vss {0.15f*wire_scale}
Cw_periodb periodb vss {0.15f*wire_scale}
Cw_div_x div_x vss {0.15f*wire_scale}

.ends divider
