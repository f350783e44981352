.subckt divider clk p0 p1 p2 s0 s1 rst div vdd vss

* PRESCALER
* rst also holds the node that floats in each flop of the prescaler and the counters, so that the divider stays
* static and draws no crowbar current while the ring is stopped and clk is parked.
xprescaler clk mc rst count vdd vss prescaler

* START AFTER RESET
* The prescaler parks just after a counter edge with count high, so the release stands for a div edge and the
* counters must start from the state two counter edges after a reload. The counter clock stops in reset, so they
* load that state at the first counter edge after the release, while init is high. armed is set once count has
* fallen after the release, and the next rise of count clears init.
Ncountb_p countb count vdd vdd pmos_lvt nfin=1 l=21n
Ncountb_n countb count vss vss nmos_lvt nfin=1 l=21n
Narm_p1 arm_x count vdd vdd pmos_lvt nfin=2 l=21n
Narm_p2 arm rst arm_x vdd pmos_lvt nfin=2 l=21n
Narm_n1 arm count vss vss nmos_lvt nfin=1 l=21n
Narm_n2 arm rst vss vss nmos_lvt nfin=1 l=21n
Narmedb_p1 armedb_x arm vdd vdd pmos_lvt nfin=2 l=21n
Narmedb_p2 armedb armed armedb_x vdd pmos_lvt nfin=2 l=21n
Narmedb_n1 armedb arm vss vss nmos_lvt nfin=1 l=21n
Narmedb_n2 armedb armed vss vss nmos_lvt nfin=1 l=21n
Narmed_p1 armed_x rst vdd vdd pmos_lvt nfin=2 l=21n
Narmed_p2 armed armedb armed_x vdd pmos_lvt nfin=2 l=21n
Narmed_n1 armed rst vss vss nmos_lvt nfin=1 l=21n
Narmed_n2 armed armedb vss vss nmos_lvt nfin=1 l=21n
Nclear_p1 clear_x countb vdd vdd pmos_lvt nfin=2 l=21n
Nclear_p2 clear armedb clear_x vdd pmos_lvt nfin=2 l=21n
Nclear_n1 clear countb vss vss nmos_lvt nfin=1 l=21n
Nclear_n2 clear armedb vss vss nmos_lvt nfin=1 l=21n
Ninitb_p1 initb_x rst vdd vdd pmos_lvt nfin=2 l=21n
Ninitb_p2 initb init initb_x vdd pmos_lvt nfin=2 l=21n
Ninitb_n1 initb rst vss vss nmos_lvt nfin=1 l=21n
Ninitb_n2 initb init vss vss nmos_lvt nfin=1 l=21n
Ninit_p1 init_x clear vdd vdd pmos_lvt nfin=2 l=21n
Ninit_p2 init initb init_x vdd pmos_lvt nfin=2 l=21n
Ninit_n1 init clear vss vss nmos_lvt nfin=1 l=21n
Ninit_n2 init initb vss vss nmos_lvt nfin=1 l=21n

* HELD P AND S
* The pins can change at any moment, and flops that sample five bits at one edge can catch some bits old and some
* new. So the counters load v0 to v4, latches that follow the pins only while open. open is high through reset,
* and after reset only from the counter edge that first sees the pins differ from the latches until they agree,
* so the latches move just after a counter edge, well clear of the next one. A change of the pins is taken at the
* first reload whose preceding counter edge comes after it.
* p0
Nlatch0_n1 p0 open store0 vss nmos_lvt nfin=1 l=21n
Nlatch0_p1 p0 openb store0 vdd pmos_lvt nfin=1 l=21n
Nlatch0_p2 vb0 store0 vdd vdd pmos_lvt nfin=1 l=21n
Nlatch0_n2 vb0 store0 vss vss nmos_lvt nfin=1 l=21n
Nlatch0_p3 v0 vb0 vdd vdd pmos_lvt nfin=2 l=21n
Nlatch0_n3 v0 vb0 vss vss nmos_lvt nfin=2 l=21n
Nlatch0_n4 v0 openb store0 vss nmos_lvt nfin=1 l=21n
Nlatch0_p4 v0 open store0 vdd pmos_lvt nfin=1 l=21n
Npinb0_p pinb0 p0 vdd vdd pmos_lvt nfin=1 l=21n
Npinb0_n pinb0 p0 vss vss nmos_lvt nfin=1 l=21n
Nvx0_p vx0 v0 vdd vdd pmos_lvt nfin=1 l=21n
Nvx0_n vx0 v0 vss vss nmos_lvt nfin=1 l=21n
Ndiff0_p1 diff0_x v0 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff0_p2 diff0_x p0 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff0_p3 diff0 vx0 diff0_x vdd pmos_lvt nfin=2 l=21n
Ndiff0_p4 diff0 pinb0 diff0_x vdd pmos_lvt nfin=2 l=21n
Ndiff0_n1 diff0 v0 diff0_u vss nmos_lvt nfin=1 l=21n
Ndiff0_n2 diff0_u p0 vss vss nmos_lvt nfin=1 l=21n
Ndiff0_n3 diff0 vx0 diff0_w vss nmos_lvt nfin=1 l=21n
Ndiff0_n4 diff0_w pinb0 vss vss nmos_lvt nfin=1 l=21n
* p1
Nlatch1_n1 p1 open store1 vss nmos_lvt nfin=1 l=21n
Nlatch1_p1 p1 openb store1 vdd pmos_lvt nfin=1 l=21n
Nlatch1_p2 vb1 store1 vdd vdd pmos_lvt nfin=1 l=21n
Nlatch1_n2 vb1 store1 vss vss nmos_lvt nfin=1 l=21n
Nlatch1_p3 v1 vb1 vdd vdd pmos_lvt nfin=2 l=21n
Nlatch1_n3 v1 vb1 vss vss nmos_lvt nfin=2 l=21n
Nlatch1_n4 v1 openb store1 vss nmos_lvt nfin=1 l=21n
Nlatch1_p4 v1 open store1 vdd pmos_lvt nfin=1 l=21n
Npinb1_p pinb1 p1 vdd vdd pmos_lvt nfin=1 l=21n
Npinb1_n pinb1 p1 vss vss nmos_lvt nfin=1 l=21n
Nvx1_p vx1 v1 vdd vdd pmos_lvt nfin=1 l=21n
Nvx1_n vx1 v1 vss vss nmos_lvt nfin=1 l=21n
Ndiff1_p1 diff1_x v1 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff1_p2 diff1_x p1 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff1_p3 diff1 vx1 diff1_x vdd pmos_lvt nfin=2 l=21n
Ndiff1_p4 diff1 pinb1 diff1_x vdd pmos_lvt nfin=2 l=21n
Ndiff1_n1 diff1 v1 diff1_u vss nmos_lvt nfin=1 l=21n
Ndiff1_n2 diff1_u p1 vss vss nmos_lvt nfin=1 l=21n
Ndiff1_n3 diff1 vx1 diff1_w vss nmos_lvt nfin=1 l=21n
Ndiff1_n4 diff1_w pinb1 vss vss nmos_lvt nfin=1 l=21n
* p2
Nlatch2_n1 p2 open store2 vss nmos_lvt nfin=1 l=21n
Nlatch2_p1 p2 openb store2 vdd pmos_lvt nfin=1 l=21n
Nlatch2_p2 vb2 store2 vdd vdd pmos_lvt nfin=1 l=21n
Nlatch2_n2 vb2 store2 vss vss nmos_lvt nfin=1 l=21n
Nlatch2_p3 v2 vb2 vdd vdd pmos_lvt nfin=2 l=21n
Nlatch2_n3 v2 vb2 vss vss nmos_lvt nfin=2 l=21n
Nlatch2_n4 v2 openb store2 vss nmos_lvt nfin=1 l=21n
Nlatch2_p4 v2 open store2 vdd pmos_lvt nfin=1 l=21n
Npinb2_p pinb2 p2 vdd vdd pmos_lvt nfin=1 l=21n
Npinb2_n pinb2 p2 vss vss nmos_lvt nfin=1 l=21n
Nvx2_p vx2 v2 vdd vdd pmos_lvt nfin=1 l=21n
Nvx2_n vx2 v2 vss vss nmos_lvt nfin=1 l=21n
Ndiff2_p1 diff2_x v2 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff2_p2 diff2_x p2 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff2_p3 diff2 vx2 diff2_x vdd pmos_lvt nfin=2 l=21n
Ndiff2_p4 diff2 pinb2 diff2_x vdd pmos_lvt nfin=2 l=21n
Ndiff2_n1 diff2 v2 diff2_u vss nmos_lvt nfin=1 l=21n
Ndiff2_n2 diff2_u p2 vss vss nmos_lvt nfin=1 l=21n
Ndiff2_n3 diff2 vx2 diff2_w vss nmos_lvt nfin=1 l=21n
Ndiff2_n4 diff2_w pinb2 vss vss nmos_lvt nfin=1 l=21n
* s0
Nlatch3_n1 s0 open store3 vss nmos_lvt nfin=1 l=21n
Nlatch3_p1 s0 openb store3 vdd pmos_lvt nfin=1 l=21n
Nlatch3_p2 vb3 store3 vdd vdd pmos_lvt nfin=1 l=21n
Nlatch3_n2 vb3 store3 vss vss nmos_lvt nfin=1 l=21n
Nlatch3_p3 v3 vb3 vdd vdd pmos_lvt nfin=2 l=21n
Nlatch3_n3 v3 vb3 vss vss nmos_lvt nfin=2 l=21n
Nlatch3_n4 v3 openb store3 vss nmos_lvt nfin=1 l=21n
Nlatch3_p4 v3 open store3 vdd pmos_lvt nfin=1 l=21n
Npinb3_p pinb3 s0 vdd vdd pmos_lvt nfin=1 l=21n
Npinb3_n pinb3 s0 vss vss nmos_lvt nfin=1 l=21n
Nvx3_p vx3 v3 vdd vdd pmos_lvt nfin=1 l=21n
Nvx3_n vx3 v3 vss vss nmos_lvt nfin=1 l=21n
Ndiff3_p1 diff3_x v3 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff3_p2 diff3_x s0 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff3_p3 diff3 vx3 diff3_x vdd pmos_lvt nfin=2 l=21n
Ndiff3_p4 diff3 pinb3 diff3_x vdd pmos_lvt nfin=2 l=21n
Ndiff3_n1 diff3 v3 diff3_u vss nmos_lvt nfin=1 l=21n
Ndiff3_n2 diff3_u s0 vss vss nmos_lvt nfin=1 l=21n
Ndiff3_n3 diff3 vx3 diff3_w vss nmos_lvt nfin=1 l=21n
Ndiff3_n4 diff3_w pinb3 vss vss nmos_lvt nfin=1 l=21n
* s1
Nlatch4_n1 s1 open store4 vss nmos_lvt nfin=1 l=21n
Nlatch4_p1 s1 openb store4 vdd pmos_lvt nfin=1 l=21n
Nlatch4_p2 vb4 store4 vdd vdd pmos_lvt nfin=1 l=21n
Nlatch4_n2 vb4 store4 vss vss nmos_lvt nfin=1 l=21n
Nlatch4_p3 v4 vb4 vdd vdd pmos_lvt nfin=2 l=21n
Nlatch4_n3 v4 vb4 vss vss nmos_lvt nfin=2 l=21n
Nlatch4_n4 v4 openb store4 vss nmos_lvt nfin=1 l=21n
Nlatch4_p4 v4 open store4 vdd pmos_lvt nfin=1 l=21n
Npinb4_p pinb4 s1 vdd vdd pmos_lvt nfin=1 l=21n
Npinb4_n pinb4 s1 vss vss nmos_lvt nfin=1 l=21n
Nvx4_p vx4 v4 vdd vdd pmos_lvt nfin=1 l=21n
Nvx4_n vx4 v4 vss vss nmos_lvt nfin=1 l=21n
Ndiff4_p1 diff4_x v4 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff4_p2 diff4_x s1 vdd vdd pmos_lvt nfin=2 l=21n
Ndiff4_p3 diff4 vx4 diff4_x vdd pmos_lvt nfin=2 l=21n
Ndiff4_p4 diff4 pinb4 diff4_x vdd pmos_lvt nfin=2 l=21n
Ndiff4_n1 diff4 v4 diff4_u vss nmos_lvt nfin=1 l=21n
Ndiff4_n2 diff4_u s1 vss vss nmos_lvt nfin=1 l=21n
Ndiff4_n3 diff4 vx4 diff4_w vss nmos_lvt nfin=1 l=21n
Ndiff4_n4 diff4_w pinb4 vss vss nmos_lvt nfin=1 l=21n
* differ = diff0 or ... or diff4
Nsame_a_p1 same_a_x diff0 vdd vdd pmos_lvt nfin=2 l=21n
Nsame_a_p2 same_a_y diff1 same_a_x vdd pmos_lvt nfin=2 l=21n
Nsame_a_p3 same_a diff2 same_a_y vdd pmos_lvt nfin=2 l=21n
Nsame_a_n1 same_a diff0 vss vss nmos_lvt nfin=1 l=21n
Nsame_a_n2 same_a diff1 vss vss nmos_lvt nfin=1 l=21n
Nsame_a_n3 same_a diff2 vss vss nmos_lvt nfin=1 l=21n
Nsame_b_p1 same_b_x diff3 vdd vdd pmos_lvt nfin=2 l=21n
Nsame_b_p2 same_b diff4 same_b_x vdd pmos_lvt nfin=2 l=21n
Nsame_b_n1 same_b diff3 vss vss nmos_lvt nfin=1 l=21n
Nsame_b_n2 same_b diff4 vss vss nmos_lvt nfin=1 l=21n
Ndiffer_p1 differ same_a vdd vdd pmos_lvt nfin=1 l=21n
Ndiffer_p2 differ same_b vdd vdd pmos_lvt nfin=1 l=21n
Ndiffer_n1 differ same_a differ_x vss nmos_lvt nfin=2 l=21n
Ndiffer_n2 differ_x same_b vss vss nmos_lvt nfin=2 l=21n
* seen = differ at the last counter edge, keep = not (seen and differ), open = init or not keep
xseen count differ vss vss rst seen seenb vdd vss load_flop
Nkeep_p1 keep seen vdd vdd pmos_lvt nfin=1 l=21n
Nkeep_p2 keep differ vdd vdd pmos_lvt nfin=1 l=21n
Nkeep_n1 keep seen keep_x vss nmos_lvt nfin=2 l=21n
Nkeep_n2 keep_x differ vss vss nmos_lvt nfin=2 l=21n
Nopen_p1 open initb vdd vdd pmos_lvt nfin=1 l=21n
Nopen_p2 open keep vdd vdd pmos_lvt nfin=1 l=21n
Nopen_n1 open initb open_x vss nmos_lvt nfin=2 l=21n
Nopen_n2 open_x keep vss vss nmos_lvt nfin=2 l=21n
Nopenb_p openb open vdd vdd pmos_lvt nfin=2 l=21n
Nopenb_n openb open vss vss nmos_lvt nfin=2 l=21n

* P COUNTER
* Counts down from P. The edge after the count of 1 reloads P and S together. The first load after reset takes P - 2.
xc0 count c0b load v0 rst c0 c0b vdd vss load_flop
xc1 count next1 load first1 rst c1 c1b vdd vss load_flop
xc2 count next2 load first2 rst c2 c2b vdd vss load_flop
* first1 = v1 xor init
Nfirst1_p1 first1_x v1 vdd vdd pmos_lvt nfin=1 l=21n
Nfirst1_p2 first1_x init vdd vdd pmos_lvt nfin=1 l=21n
Nfirst1_p3 first1 vb1 first1_x vdd pmos_lvt nfin=1 l=21n
Nfirst1_p4 first1 initb first1_x vdd pmos_lvt nfin=1 l=21n
Nfirst1_n1 first1 v1 first1_u vss nmos_lvt nfin=1 l=21n
Nfirst1_n2 first1_u init vss vss nmos_lvt nfin=1 l=21n
Nfirst1_n3 first1 vb1 first1_w vss nmos_lvt nfin=1 l=21n
Nfirst1_n4 first1_w initb vss vss nmos_lvt nfin=1 l=21n
* first2 = v2 and (v1 or not init)
Nfirst2_p1 first2_x vb2 vdd vdd pmos_lvt nfin=1 l=21n
Nfirst2_p2 first2 vb1 first2_x vdd pmos_lvt nfin=1 l=21n
Nfirst2_p3 first2 init first2_x vdd pmos_lvt nfin=1 l=21n
Nfirst2_n1 first2 vb2 vss vss nmos_lvt nfin=1 l=21n
Nfirst2_n2 first2 vb1 first2_u vss nmos_lvt nfin=1 l=21n
Nfirst2_n3 first2_u init vss vss nmos_lvt nfin=1 l=21n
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
* prescaler cycle later, through its retiming flop. The first load after reset takes S - 2, or 0.
xs0 count next3 load first3 rst w0 w0b vdd vss load_flop
xs1 count next4 load first4 rst w1 w1b vdd vss load_flop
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
* first3 = v3 and (v4 or not init)
Nfirst3_p1 first3_x vb3 vdd vdd pmos_lvt nfin=1 l=21n
Nfirst3_p2 first3 vb4 first3_x vdd pmos_lvt nfin=1 l=21n
Nfirst3_p3 first3 init first3_x vdd pmos_lvt nfin=1 l=21n
Nfirst3_n1 first3 vb3 vss vss nmos_lvt nfin=1 l=21n
Nfirst3_n2 first3 vb4 first3_u vss nmos_lvt nfin=1 l=21n
Nfirst3_n3 first3_u init vss vss nmos_lvt nfin=1 l=21n
* first4 = v4 and not init
Nfirst4_p1 first4_x vb4 vdd vdd pmos_lvt nfin=1 l=21n
Nfirst4_p2 first4 init first4_x vdd pmos_lvt nfin=1 l=21n
Nfirst4_n1 first4 vb4 vss vss nmos_lvt nfin=1 l=21n
Nfirst4_n2 first4 init vss vss nmos_lvt nfin=1 l=21n

* MODULUS CONTROL
* While init is high mc gives the swallows of the first two prescaler cycles from the held S: S >= 1 in reset,
* which the prescaler takes for its cycle from the release, then S >= 2 once armed, for the cycle from the first
* counter edge. Afterwards mc = count is not 0.
* hold_b = not (initb and (w0 or w1))
Nhold_p1 hold_b initb vdd vdd pmos_lvt nfin=1 l=21n
Nhold_p2 hold_x w0 vdd vdd pmos_lvt nfin=2 l=21n
Nhold_p3 hold_b w1 hold_x vdd pmos_lvt nfin=2 l=21n
Nhold_n1 hold_b initb hold_u vss nmos_lvt nfin=2 l=21n
Nhold_n2 hold_u w0 vss vss nmos_lvt nfin=2 l=21n
Nhold_n3 hold_u w1 vss vss nmos_lvt nfin=2 l=21n
* start_b = not (init and (v4 or (v3 and armedb)))
Nstart_p1 start_b init vdd vdd pmos_lvt nfin=1 l=21n
Nstart_p2 start_x v4 vdd vdd pmos_lvt nfin=2 l=21n
Nstart_p3 start_b v3 start_x vdd pmos_lvt nfin=2 l=21n
Nstart_p4 start_b armedb start_x vdd pmos_lvt nfin=2 l=21n
Nstart_n1 start_b init start_u vss nmos_lvt nfin=2 l=21n
Nstart_n2 start_u v4 vss vss nmos_lvt nfin=2 l=21n
Nstart_n3 start_u v3 start_w vss nmos_lvt nfin=2 l=21n
Nstart_n4 start_w armedb vss vss nmos_lvt nfin=2 l=21n
* mc = not (hold_b and start_b)
Nmc_p1 mc hold_b vdd vdd pmos_lvt nfin=1 l=21n
Nmc_p2 mc start_b vdd vdd pmos_lvt nfin=1 l=21n
Nmc_n1 mc hold_b mc_x vss nmos_lvt nfin=2 l=21n
Nmc_n2 mc_x start_b vss vss nmos_lvt nfin=2 l=21n

* OUTPUT
* div rises one counter clock edge after the reload, so each period starts together with the swallows that its
* reload set up. lead and period are cleared at the first edge after reset, and div stays low while init is high.
xlead count load init vss rst lead leadb vdd vss load_flop
xperiod count lead init vss rst period periodb vdd vss load_flop
Ndiv_p1 div_x periodb vdd vdd pmos_lvt nfin=4 l=21n
Ndiv_p2 div init div_x vdd pmos_lvt nfin=4 l=21n
Ndiv_n1 div periodb vss vss nmos_lvt nfin=2 l=21n
Ndiv_n2 div init vss vss nmos_lvt nfin=2 l=21n

* WIRE LOADS
Cw_mc mc vss {0.15f*wire_scale}
Cw_count count vss {0.15f*wire_scale}
Cw_countb countb vss {0.15f*wire_scale}
Cw_arm_x arm_x vss {0.15f*wire_scale}
Cw_arm arm vss {0.15f*wire_scale}
Cw_armedb_x armedb_x vss {0.15f*wire_scale}
Cw_armedb armedb vss {0.15f*wire_scale}
Cw_armed_x armed_x vss {0.15f*wire_scale}
Cw_armed armed vss {0.15f*wire_scale}
Cw_clear_x clear_x vss {0.15f*wire_scale}
Cw_clear clear vss {0.15f*wire_scale}
Cw_initb_x initb_x vss {0.15f*wire_scale}
Cw_initb initb vss {0.15f*wire_scale}
Cw_init init vss {0.15f*wire_scale}
Cw_init_x init_x vss {0.15f*wire_scale}
Cw_open open vss {0.15f*wire_scale}
Cw_store0 store0 vss {0.15f*wire_scale}
Cw_openb openb vss {0.15f*wire_scale}
Cw_vb0 vb0 vss {0.15f*wire_scale}
Cw_v0 v0 vss {0.15f*wire_scale}
Cw_pinb0 pinb0 vss {0.15f*wire_scale}
Cw_vx0 vx0 vss {0.15f*wire_scale}
Cw_diff0_x diff0_x vss {0.15f*wire_scale}
Cw_diff0 diff0 vss {0.15f*wire_scale}
Cw_diff0_u diff0_u vss {0.15f*wire_scale}
Cw_diff0_w diff0_w vss {0.15f*wire_scale}
Cw_store1 store1 vss {0.15f*wire_scale}
Cw_vb1 vb1 vss {0.15f*wire_scale}
Cw_v1 v1 vss {0.15f*wire_scale}
Cw_pinb1 pinb1 vss {0.15f*wire_scale}
Cw_vx1 vx1 vss {0.15f*wire_scale}
Cw_diff1_x diff1_x vss {0.15f*wire_scale}
Cw_diff1 diff1 vss {0.15f*wire_scale}
Cw_diff1_u diff1_u vss {0.15f*wire_scale}
Cw_diff1_w diff1_w vss {0.15f*wire_scale}
Cw_store2 store2 vss {0.15f*wire_scale}
Cw_vb2 vb2 vss {0.15f*wire_scale}
Cw_v2 v2 vss {0.15f*wire_scale}
Cw_pinb2 pinb2 vss {0.15f*wire_scale}
Cw_vx2 vx2 vss {0.15f*wire_scale}
Cw_diff2_x diff2_x vss {0.15f*wire_scale}
Cw_diff2 diff2 vss {0.15f*wire_scale}
Cw_diff2_u diff2_u vss {0.15f*wire_scale}
Cw_diff2_w diff2_w vss {0.15f*wire_scale}
Cw_store3 store3 vss {0.15f*wire_scale}
Cw_vb3 vb3 vss {0.15f*wire_scale}
Cw_v3 v3 vss {0.15f*wire_scale}
Cw_pinb3 pinb3 vss {0.15f*wire_scale}
Cw_vx3 vx3 vss {0.15f*wire_scale}
Cw_diff3_x diff3_x vss {0.15f*wire_scale}
Cw_diff3 diff3 vss {0.15f*wire_scale}
Cw_diff3_u diff3_u vss {0.15f*wire_scale}
Cw_diff3_w diff3_w vss {0.15f*wire_scale}
Cw_store4 store4 vss {0.15f*wire_scale}
Cw_vb4 vb4 vss {0.15f*wire_scale}
Cw_v4 v4 vss {0.15f*wire_scale}
Cw_pinb4 pinb4 vss {0.15f*wire_scale}
Cw_vx4 vx4 vss {0.15f*wire_scale}
Cw_diff4_x diff4_x vss {0.15f*wire_scale}
Cw_diff4 diff4 vss {0.15f*wire_scale}
Cw_diff4_u diff4_u vss {0.15f*wire_scale}
Cw_diff4_w diff4_w vss {0.15f*wire_scale}
Cw_same_a_x same_a_x vss {0.15f*wire_scale}
Cw_same_a_y same_a_y vss {0.15f*wire_scale}
Cw_same_a same_a vss {0.15f*wire_scale}
Cw_same_b_x same_b_x vss {0.15f*wire_scale}
Cw_same_b same_b vss {0.15f*wire_scale}
Cw_differ differ vss {0.15f*wire_scale}
Cw_differ_x differ_x vss {0.15f*wire_scale}
Cw_seen seen vss {0.15f*wire_scale}
Cw_seenb seenb vss {0.15f*wire_scale}
Cw_keep keep vss {0.15f*wire_scale}
Cw_keep_x keep_x vss {0.15f*wire_scale}
Cw_open_x open_x vss {0.15f*wire_scale}
Cw_c0b c0b vss {0.15f*wire_scale}
Cw_load load vss {0.15f*wire_scale}
Cw_c0 c0 vss {0.15f*wire_scale}
Cw_next1 next1 vss {0.15f*wire_scale}
Cw_c1 c1 vss {0.15f*wire_scale}
Cw_c1b c1b vss {0.15f*wire_scale}
Cw_next2 next2 vss {0.15f*wire_scale}
Cw_c2 c2 vss {0.15f*wire_scale}
Cw_c2b c2b vss {0.15f*wire_scale}
Cw_next1_x next1_x vss {0.15f*wire_scale}
Cw_next1_u next1_u vss {0.15f*wire_scale}
Cw_next1_w next1_w vss {0.15f*wire_scale}
Cw_next2_x next2_x vss {0.15f*wire_scale}
Cw_next2_u next2_u vss {0.15f*wire_scale}
Cw_lastb lastb vss {0.15f*wire_scale}
Cw_lastb_x lastb_x vss {0.15f*wire_scale}
Cw_lastb_y lastb_y vss {0.15f*wire_scale}
Cw_load_x load_x vss {0.15f*wire_scale}
Cw_next3 next3 vss {0.15f*wire_scale}
Cw_w0 w0 vss {0.15f*wire_scale}
Cw_w0b w0b vss {0.15f*wire_scale}
Cw_next4 next4 vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_w1b w1b vss {0.15f*wire_scale}
Cw_next3_x next3_x vss {0.15f*wire_scale}
Cw_next4_x next4_x vss {0.15f*wire_scale}
Cw_mc_x mc_x vss {0.15f*wire_scale}
Cw_first1_x first1_x vss {0.15f*wire_scale}
Cw_first1 first1 vss {0.15f*wire_scale}
Cw_first1_u first1_u vss {0.15f*wire_scale}
Cw_first1_w first1_w vss {0.15f*wire_scale}
Cw_first2_x first2_x vss {0.15f*wire_scale}
Cw_first2 first2 vss {0.15f*wire_scale}
Cw_first2_u first2_u vss {0.15f*wire_scale}
Cw_first3_x first3_x vss {0.15f*wire_scale}
Cw_first3 first3 vss {0.15f*wire_scale}
Cw_first3_u first3_u vss {0.15f*wire_scale}
Cw_first4_x first4_x vss {0.15f*wire_scale}
Cw_first4 first4 vss {0.15f*wire_scale}
Cw_hold_b hold_b vss {0.15f*wire_scale}
Cw_hold_x hold_x vss {0.15f*wire_scale}
Cw_hold_u hold_u vss {0.15f*wire_scale}
Cw_start_b start_b vss {0.15f*wire_scale}
Cw_start_x start_x vss {0.15f*wire_scale}
Cw_start_u start_u vss {0.15f*wire_scale}
Cw_start_w start_w vss {0.15f*wire_scale}
Cw_lead lead vss {0.15f*wire_scale}
Cw_leadb leadb vss {0.15f*wire_scale}
Cw_period period vss {0.15f*wire_scale}
Cw_periodb periodb vss {0.15f*wire_scale}
Cw_div_x div_x vss {0.15f*wire_scale}

.ends divider
