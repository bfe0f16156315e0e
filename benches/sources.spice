* sources: bench supplies and references shared by every bench
* The including deck sets fclk and ten (enable time), and for a clock
* that changes in the run, ncycles1 and fclk2 (otherwise 1e9 and fclk).

* supply
Vdd vdd 0 {vdd}

* clock through 50 ohm with 1 ns edges, fclk for ncycles1 cycles, then fclk2
Vclk clk_mid 0 pulse(0 {vdd} 0 1e-9 1e-9 {0.5/fclk-1e-9} {1/fclk} {ncycles1})
Vclk2 clk_src clk_mid pulse(0 {vdd} {ncycles1/fclk} 1e-9 1e-9 {0.5/fclk2-1e-9} {1/fclk2})
Rclk clk_src clk 50

* enable, rising at ten
Ven en_src 0 pwl(0 0 {ten} 0 {ten+1e-9} {vdd})
Ren en_src en 50

* bias current into the IP
Iibias vdd ibias 10u
Ribias ibias 0 10Meg

* references through 1 kohm
.param vbias_dc=0.95 vref_step=0.25
Vvbias vbias_src 0 {vbias_dc}
Rvbias vbias_src vbias 1k
Vvref vref_src 0 {vbias_dc + vref_step}
Rvref vref_src vref 1k

* receiver front end
Cfe out 0 1p

* search logic, built by make
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hometone_ctrl.vvp"]
