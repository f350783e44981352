* oscillator: regulator, ring, phase buffers and their clock loads

.subckt oscillator vctrl en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd vss

* REGULATOR AND RING
* The start input of the ring takes en, so its first stage is held until vreg is up.
xldo vctrl en vreg vdd vss ldo
xring band0 band1 band2 en vreg ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring

* PHASE BUFFERS
xbuffer0 ph0 ph4 clk0 vdd vss phase_buffer
xbuffer1 ph1 ph5 clk1 vdd vss phase_buffer
xbuffer2 ph2 ph6 clk2 vdd vss phase_buffer
xbuffer3 ph3 ph7 clk3 vdd vss phase_buffer
xbuffer4 ph4 ph0 clk4 vdd vss phase_buffer
xbuffer5 ph5 ph1 clk5 vdd vss phase_buffer
xbuffer6 ph6 ph2 clk6 vdd vss phase_buffer
xbuffer7 ph7 ph3 clk7 vdd vss phase_buffer

* CLOCK LOADS
* Each phase drives the PHY's buffer and one more BUFx4: the divider's on clk0, an equal dummy on the others.
* The dummies' 5 fF stands for the divider's clock input, which loads divclk outside this level.
xphy0 vss vdd clk0 phy0 BUFx4_ASAP7_75t_R
Cphy0 phy0 vss {5f*wire_scale}
xphy1 vss vdd clk1 phy1 BUFx4_ASAP7_75t_R
Cphy1 phy1 vss {5f*wire_scale}
xphy2 vss vdd clk2 phy2 BUFx4_ASAP7_75t_R
Cphy2 phy2 vss {5f*wire_scale}
xphy3 vss vdd clk3 phy3 BUFx4_ASAP7_75t_R
Cphy3 phy3 vss {5f*wire_scale}
xphy4 vss vdd clk4 phy4 BUFx4_ASAP7_75t_R
Cphy4 phy4 vss {5f*wire_scale}
xphy5 vss vdd clk5 phy5 BUFx4_ASAP7_75t_R
Cphy5 phy5 vss {5f*wire_scale}
xphy6 vss vdd clk6 phy6 BUFx4_ASAP7_75t_R
Cphy6 phy6 vss {5f*wire_scale}
xphy7 vss vdd clk7 phy7 BUFx4_ASAP7_75t_R
Cphy7 phy7 vss {5f*wire_scale}
xdivider vss vdd clk0 divclk BUFx4_ASAP7_75t_R
xdummy1 vss vdd clk1 dummy1 BUFx4_ASAP7_75t_R
Cdummy1 dummy1 vss {5f*wire_scale}
xdummy2 vss vdd clk2 dummy2 BUFx4_ASAP7_75t_R
Cdummy2 dummy2 vss {5f*wire_scale}
xdummy3 vss vdd clk3 dummy3 BUFx4_ASAP7_75t_R
Cdummy3 dummy3 vss {5f*wire_scale}
xdummy4 vss vdd clk4 dummy4 BUFx4_ASAP7_75t_R
Cdummy4 dummy4 vss {5f*wire_scale}
xdummy5 vss vdd clk5 dummy5 BUFx4_ASAP7_75t_R
Cdummy5 dummy5 vss {5f*wire_scale}
xdummy6 vss vdd clk6 dummy6 BUFx4_ASAP7_75t_R
Cdummy6 dummy6 vss {5f*wire_scale}
xdummy7 vss vdd clk7 dummy7 BUFx4_ASAP7_75t_R
Cdummy7 dummy7 vss {5f*wire_scale}

* WIRE LOADS
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_band0 band0 vss {0.15f*wire_scale}
Cw_band1 band1 vss {0.15f*wire_scale}
Cw_band2 band2 vss {0.15f*wire_scale}
Cw_vreg vreg vss {0.15f*wire_scale}
Cw_ph0 ph0 vss {0.15f*wire_scale}
Cw_ph1 ph1 vss {0.15f*wire_scale}
Cw_ph2 ph2 vss {0.15f*wire_scale}
Cw_ph3 ph3 vss {0.15f*wire_scale}
Cw_ph4 ph4 vss {0.15f*wire_scale}
Cw_ph5 ph5 vss {0.15f*wire_scale}
Cw_ph6 ph6 vss {0.15f*wire_scale}
Cw_ph7 ph7 vss {0.15f*wire_scale}
Cw_clk0 clk0 vss {0.15f*wire_scale}
Cw_clk1 clk1 vss {0.15f*wire_scale}
Cw_clk2 clk2 vss {0.15f*wire_scale}
Cw_clk3 clk3 vss {0.15f*wire_scale}
Cw_clk4 clk4 vss {0.15f*wire_scale}
Cw_clk5 clk5 vss {0.15f*wire_scale}
Cw_clk6 clk6 vss {0.15f*wire_scale}
Cw_clk7 clk7 vss {0.15f*wire_scale}
Cw_phy0 phy0 vss {0.15f*wire_scale}
Cw_phy1 phy1 vss {0.15f*wire_scale}
Cw_phy2 phy2 vss {0.15f*wire_scale}
Cw_phy3 phy3 vss {0.15f*wire_scale}
Cw_phy4 phy4 vss {0.15f*wire_scale}
Cw_phy5 phy5 vss {0.15f*wire_scale}
Cw_phy6 phy6 vss {0.15f*wire_scale}
Cw_phy7 phy7 vss {0.15f*wire_scale}
Cw_divclk divclk vss {0.15f*wire_scale}
Cw_dummy1 dummy1 vss {0.15f*wire_scale}
Cw_dummy2 dummy2 vss {0.15f*wire_scale}
Cw_dummy3 dummy3 vss {0.15f*wire_scale}
Cw_dummy4 dummy4 vss {0.15f*wire_scale}
Cw_dummy5 dummy5 vss {0.15f*wire_scale}
Cw_dummy6 dummy6 vss {0.15f*wire_scale}
Cw_dummy7 dummy7 vss {0.15f*wire_scale}
.ends oscillator
