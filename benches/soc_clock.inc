* SoC clock buffer on CLK: the last two stages of the SoC's clock tree and 100 um of wire to the pin
* The bench's clock source drives clk_src and the buffer runs from the SoC supply soc. Through a
* plain 200 ohm resistor, the standby and supply runs stopped where the write pulse ends (time step
* too small) once the wordline estimate no longer counted the drawn column's wire twice.
Rclk clk_src clk_in 500
XMCP1 clk_b clk_in soc soc sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCN1 clk_b clk_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP2 clk clk_b soc soc sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCN2 clk clk_b 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_clk clk 0 20f
