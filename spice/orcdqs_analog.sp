* orcdqs_analog: every analog block of the PLL

.subckt orcdqs_analog ref_in clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7
+ en reg_en cp_en pump_on hold preset0 preset1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4
+ p0 p1 p2 s0 s1 div_rst div in_window vctrl vreg vdd vss

* REFERENCE AND PHASE DETECTOR
* pump_on low holds the flops in reset, so up and dn stay low and the pump idles into its dummy branch with its
* replica amplifier and the bias still on. cp_en gates the pump itself and falls only while the PLL is disabled.
xrefbuf ref_in ref vdd vss refbuf
xpfd ref div pump_on up upb dn dnb vdd vss pfd

* PUMP, BIAS AND FILTER
xcp up upb dn dnb cp_en iref vctrl vdd vss cp
xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd vss bias
xfilter vctrl hold preset0 preset1 vlow vmid vhigh vdd vss filter

* REGULATOR, RING AND PHASE BUFFERS
* reg_en turns off the pass device and grounds vreg in standby, while en keeps the bias up.
xosc vctrl reg_en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd vss oscillator

* FEEDBACK DIVIDER
xdiv divclk p0 p1 p2 s0 s1 div_rst div vdd vss divider

* LOCK WINDOW
* A replica of one ring stage on vreg and the band code: in_window holds whether up and dn rose within its delay.
xlock_window up dn band0 band1 band2 vreg in_window vdd vss lock_window

* COMPLEMENT LOADS
* The window's input on upb and dnb, so that each of the PFD's pairs drives matched loads.
xwindow_upb upb band0 band1 band2 vreg vdd vss window_load
xwindow_dnb dnb band0 band1 band2 vreg vdd vss window_load

* WIRE LOADS
Cw_ref ref vss {0.15f*wire_scale}
Cw_div div vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_iref iref vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_vlow vlow vss {0.15f*wire_scale}
Cw_vmid vmid vss {0.15f*wire_scale}
Cw_vhigh vhigh vss {0.15f*wire_scale}
Cw_divclk divclk vss {0.15f*wire_scale}
Cw_in_window in_window vss {0.15f*wire_scale}
.ends orcdqs_analog
