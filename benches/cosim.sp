* Start-up offset search through d_cosim; its outputs drive the *_source nodes of the harness.
* The deck gives the model offset_search, whose path to the compiled logic is the deck's to resolve.

* LOGIC INPUTS
* in_low equals in_high: with a band between them ivlng passes X, and Verilog takes both 0 to X
* and X to 1 as a posedge.
Alogic_in [rst_n_source crossing override_source value4_source value3_source value2_source
+ value1_source value0_source] [rst_n_d crossing_d override_d value4_d value3_d value2_d value1_d
+ value0_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* SEARCH
* Both vectors are most significant bit first: inputs[7] is rst_n, outputs[6:2] are trim[4:0].
Alogic [rst_n_d crossing_d override_d value4_d value3_d value2_d value1_d value0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] offset_search

* LOGIC OUTPUTS
Alogic_out [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+ [trim4_source trim3_source trim2_source trim1_source trim0_source cal_source done] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
