* SAR control, Icarus co-simulation
* The model is build/rtl/sar_ctrl_cosim.vvp, made by make rtl. Inputs switch at
* vdd/2 and outputs swing from 0 to vdd with 200 ps edges. The input bridge
* adds 10 ps. Every output moves as late as the routed logic's slowest one:
* the flow's final report at the slow corner puts trk_lo 3.0 ns after the
* clk pin (doc/flow.rst), so the model adds 2.89 ns and the output edge
* crosses vdd/2 10 ps + 2.89 ns + 100 ps = 3.0 ns after clk does, at every
* corner (late at tt and ff_hot, where the logic is faster). A model delay of
* 10 ps once let the analog solver retake a step short of the Icarus time
* (doc/failures/cosim_time_reversal.rst). The vdd and vss pins are not
* connected.
* signoff replaces $ROOT in sim_args. A plain ngspice run leaves it as it is,
* so such a run needs a copy with the path written out.

.subckt sar_ctrl clk rst_n comp az trk_lo trk_msb
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 stb_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss

* Convert inputs
ain [clk rst_n comp] [clk_d rst_n_d comp_d] sar_ctrl_in
.model sar_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Run the logic
alogic [clk_d rst_n_d comp_d]
+ [az_d trk_lo_d trk_msb_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d stb_en_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d]
+ sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"] delay=2.89n

* Convert outputs
aout
+ [az_d trk_lo_d trk_msb_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d stb_en_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d]
+ [az trk_lo trk_msb
+  dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 stb_en
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done]
+ sar_ctrl_out
.model sar_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.ends sar_ctrl
