.subckt coolina inp inn outp outn gain0 gain1 clk rst_n en ready dvdd avdd vss

* ANALOG
Xamp inp inn outp outn sel0 sel1 sel2 sel3 pd dvdd avdd vss amp

* INPUT PINS
* Pin load estimated from the sg13g2 flop pin capacitances (1.5 to 5.1 fF)
Cclk clk vss 5f
Crst rst_n vss 5f
Cen en vss 5f
Cgain1 gain1 vss 5f
Cgain0 gain0 vss 5f

* One threshold at half of dvdd, because a band between in_low and in_high gives X, and the
* Verilog model takes a 0 to X step on clk or a 1 to X step on rst_n as an edge. The 10 ps
* delay is nominal, since the pin already has its real edge.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(gain1 vss) %vd(gain0 vss)]
+ [clk_d rst_n_d en_d gain1_d gain0_d] gainctl_in
.model gainctl_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=10p fall_delay=10p

* CONTROLLER
* Vector ports fill MSB first, in the order of the module ports (clk rst_n en gain, sel ready pd).
* Outputs start at 0 (all taps open) in the operating point. The model then resets on a
* clock edge with rst_n low or on a fall of rst_n after t = 0, never on a level held from t = 0.
* An op run before tran in the same session stops the model from answering.
* delay is the clock-to-Q of sg13g2_dfrbp_1 at 1.2 V with no load (0.2 ns). The load
* delay comes from the series resistors below.
Actl [clk_d rst_n_d en_d gain1_d gain0_d] [sel3_d sel2_d sel1_d sel0_d ready_d pd_d] gainctl_cosim
.model gainctl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/gainctl.vvp"]
+ delay=200p

* OUTPUT PINS
Aout [sel3_d sel2_d sel1_d sel0_d ready_d pd_d]
+ [%vd(sel3_drive vss) %vd(sel2_drive vss) %vd(sel1_drive vss) %vd(sel0_drive vss) %vd(ready_drive vss)
+ %vd(pd_drive vss)]
+ gainctl_out
* 20 ps is the unloaded output edge of the same flop.
.model gainctl_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=20p t_fall=20p

* 3 kOhm is the output resistance of sg13g2_dfrbp_1 at 1.2 V, typical, taken from the slope of
* its 20 to 80 % rise time against load in the liberty file (2.2 kOhm falling, 4.5 kOhm slow rising).
Rsel3 sel3_drive sel3 3k
Rsel2 sel2_drive sel2 3k
Rsel1 sel1_drive sel1 3k
Rsel0 sel0_drive sel0 3k
Rready ready_drive ready 3k
Rpd pd_drive pd 3k

.ends coolina
