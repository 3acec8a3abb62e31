* controller gates in Icarus through d_cosim, for the long dc runs
* the kit cells that drive the analog blocks stay on transistors in shale_split
.subckt sar_ctrl clk rst_n comp code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done top_en
+ samp_en comp_clk up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 mid8 mid7
+ mid6 mid5 mid4 mid3 mid2 mid1 mid0 mid_s trim5 trim4 trim3 trim2 trim1 trim0 trim_n5 trim_n4
+ trim_n3 trim_n2 trim_n1 trim_n0 vdd vss
ain [clk rst_n comp] [d_clk d_rst_n d_comp] logic_in
aosim [d_clk d_rst_n d_comp]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_cal_done
+ d_top_en d_samp_en d_comp_clk d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn8 d_dn7
+ d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_mid8 d_mid7 d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1
+ d_mid0 d_mid_s d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_n5 d_trim_n4 d_trim_n3
+ d_trim_n2 d_trim_n1 d_trim_n0] controller
aout [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_cal_done
+ d_top_en d_samp_en d_comp_clk d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn8 d_dn7
+ d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_mid8 d_mid7 d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1
+ d_mid0 d_mid_s d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_n5 d_trim_n4 d_trim_n3
+ d_trim_n2 d_trim_n1 d_trim_n0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done top_en samp_en comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 mid8 mid7 mid6 mid5 mid4
+ mid3 mid2 mid1 mid0 mid_s trim5 trim4 trim3 trim2 trim1 trim0 trim_n5 trim_n4 trim_n3 trim_n2
+ trim_n1 trim_n0] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
* ngspice lowers the case of this path, so the bench links the program into its run folder
.model controller d_cosim simulation="ivlng" sim_args=["sar_ctrl.vvp"]
.ends sar_ctrl
