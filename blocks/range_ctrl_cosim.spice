* range_ctrl, mixed-signal view: the gate-level netlist in Icarus (d_cosim) with kit cells on its pins
* benches include it in place of build/range_ctrl.spice, and need `set xtrtol=7` before the run
.subckt range_ctrl clk rst_n range_i ck en_main en_full pre VIN VSS

* input loads: a kit buffer on each pin and the rest of the kit-cell view's pin load
xbuf_clk clk_load clk VIN VSS sg13g2_buf_1               $ one cell load, as a kit-cell input
xbuf_rst rst_load rst_n VIN VSS sg13g2_buf_1             $ one cell load, as a kit-cell input
xbuf_range range_load range_i VIN VSS sg13g2_buf_1       $ one cell load, as a kit-cell input
cload_clk clk VSS 50f                                    $ 53 fF of clock pins in the kit-cell view
cload_rst rst_n VSS 8f                                   $ 10 fF of reset pins in the kit-cell view

* The bridges read the pins against half of VIN, as the kit cells would. Behind the buffers, rst_n stays unknown
* up to VIN = 0.5 V at ss_cold and ck runs in reset, where the kit cells are already held.
bhalf half VSS v=0.5*v(VIN,VSS)
aadc [%vd(clk half) %vd(rst_n half) %vd(range_i half)] [clk_d rst_d range_d] range_ctrl_adc

* gate-level netlist, ports in module order
alogic [clk_d rst_d range_d] [ck_d main_d full_d pre_d] range_ctrl_logic

* output buffers, supplied from VIN
adac [ck_d main_d full_d pre_d] [ck_a main_a full_a pre_a] range_ctrl_dac
xbuf_ck ck ck_a VIN VSS sg13g2_buf_1                     $ drive of the a21o_1 behind ck
xbuf_main en_main main_a VIN VSS sg13g2_buf_1            $ drive of the dfrbpq_1 behind en_main
xbuf_full en_full full_a VIN VSS sg13g2_buf_1            $ drive of the dfrbpq_1 behind en_full
xbuf_pre pre pre_a VIN VSS sg13g2_buf_1                  $ drive of the inv_1 behind pre

* bridge delays well below a kit gate's (25 to 60 ps at tt), output edges like a loaded kit cell's
* Run make build first. Outside signoff, ngspice only warns of a missing vvp file and holds every output low.
.model range_ctrl_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model range_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/range_ctrl.vvp"] delay=10p)
.model range_ctrl_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p)
.ends range_ctrl
