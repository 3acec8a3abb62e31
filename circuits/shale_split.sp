* shale-split top level
.subckt shale_split vinp vinn vref vcm clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done cal_done vdd vss

* input buffers
xbclk clk_i clk vdd vss sg13g2_buf_4
xbrst rst_i rst_n vdd vss sg13g2_buf_1

* controller
xctrl clk_i rst_i comp
+ ccode9 ccode8 ccode7 ccode6 ccode5 ccode4 ccode3 ccode2 ccode1 ccode0 cdone ccal
+ ctop csamp ccomp
+ cup8 cup7 cup6 cup5 cup4 cup3 cup2 cup1 cup0
+ cdn8 cdn7 cdn6 cdn5 cdn4 cdn3 cdn2 cdn1 cdn0
+ cmid8 cmid7 cmid6 cmid5 cmid4 cmid3 cmid2 cmid1 cmid0 cmids
+ ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 ctrimn5 ctrimn4 ctrimn3 ctrimn2 ctrimn1 ctrimn0
+ vdd vss sar_ctrl

* output buffers
xbo9 code9 ccode9 vdd vss sg13g2_buf_1
xbo8 code8 ccode8 vdd vss sg13g2_buf_1
xbo7 code7 ccode7 vdd vss sg13g2_buf_1
xbo6 code6 ccode6 vdd vss sg13g2_buf_1
xbo5 code5 ccode5 vdd vss sg13g2_buf_1
xbo4 code4 ccode4 vdd vss sg13g2_buf_1
xbo3 code3 ccode3 vdd vss sg13g2_buf_1
xbo2 code2 ccode2 vdd vss sg13g2_buf_1
xbo1 code1 ccode1 vdd vss sg13g2_buf_1
xbo0 code0 ccode0 vdd vss sg13g2_buf_1
xbodone done cdone vdd vss sg13g2_buf_1
xbocal cal_done ccal vdd vss sg13g2_buf_1

* drivers of the analog controls
* top_en fans out to four switches and sets the sampling instant, so it gets a stronger cell
xbtop top_en ctop vdd vss sg13g2_buf_4
xbsamp samp_en csamp vdd vss sg13g2_buf_4
xbcomp comp_clk ccomp vdd vss sg13g2_buf_2
xbup8 up8 cup8 vdd vss sg13g2_buf_2
xbup7 up7 cup7 vdd vss sg13g2_buf_2
xbup6 up6 cup6 vdd vss sg13g2_buf_2
xbup5 up5 cup5 vdd vss sg13g2_buf_2
xbup4 up4 cup4 vdd vss sg13g2_buf_2
xbup3 up3 cup3 vdd vss sg13g2_buf_2
xbup2 up2 cup2 vdd vss sg13g2_buf_2
xbup1 up1 cup1 vdd vss sg13g2_buf_2
xbup0 up0 cup0 vdd vss sg13g2_buf_2
xbdn8 dn8 cdn8 vdd vss sg13g2_buf_2
xbdn7 dn7 cdn7 vdd vss sg13g2_buf_2
xbdn6 dn6 cdn6 vdd vss sg13g2_buf_2
xbdn5 dn5 cdn5 vdd vss sg13g2_buf_2
xbdn4 dn4 cdn4 vdd vss sg13g2_buf_2
xbdn3 dn3 cdn3 vdd vss sg13g2_buf_2
xbdn2 dn2 cdn2 vdd vss sg13g2_buf_2
xbdn1 dn1 cdn1 vdd vss sg13g2_buf_2
xbdn0 dn0 cdn0 vdd vss sg13g2_buf_2
xbmid8 mid8 cmid8 vdd vss sg13g2_buf_2
xbmid7 mid7 cmid7 vdd vss sg13g2_buf_2
xbmid6 mid6 cmid6 vdd vss sg13g2_buf_2
xbmid5 mid5 cmid5 vdd vss sg13g2_buf_2
xbmid4 mid4 cmid4 vdd vss sg13g2_buf_2
xbmid3 mid3 cmid3 vdd vss sg13g2_buf_2
xbmid2 mid2 cmid2 vdd vss sg13g2_buf_2
xbmid1 mid1 cmid1 vdd vss sg13g2_buf_2
xbmid0 mid0 cmid0 vdd vss sg13g2_buf_2
xbmids mids cmids vdd vss sg13g2_buf_2
xbt5 trim5 ctrim5 vdd vss sg13g2_buf_1
xbt4 trim4 ctrim4 vdd vss sg13g2_buf_1
xbt3 trim3 ctrim3 vdd vss sg13g2_buf_1
xbt2 trim2 ctrim2 vdd vss sg13g2_buf_1
xbt1 trim1 ctrim1 vdd vss sg13g2_buf_1
xbt0 trim0 ctrim0 vdd vss sg13g2_buf_1
xbtn5 trimn5 ctrimn5 vdd vss sg13g2_buf_1
xbtn4 trimn4 ctrimn4 vdd vss sg13g2_buf_1
xbtn3 trimn3 ctrimn3 vdd vss sg13g2_buf_1
xbtn2 trimn2 ctrimn2 vdd vss sg13g2_buf_1
xbtn1 trimn1 ctrimn1 vdd vss sg13g2_buf_1
xbtn0 trimn0 ctrimn0 vdd vss sg13g2_buf_1

* split array
xdac topp topn lsbp lsbn bp8 bp7 bp6 bp5 bp4 bps bp3 bp2 bp1 bp0
+ bn8 bn7 bn6 bn5 bn4 bns bn3 bn2 bn1 bn0 vcm vss sar_cdac

* sampling, msb segment and sampling unit
xsp8 vinp bp8 samp_en vdd vss sample_switch
xsp7 vinp bp7 samp_en vdd vss sample_switch
xsp6 vinp bp6 samp_en vdd vss sample_switch
xsp5 vinp bp5 samp_en vdd vss sample_switch
xsp4 vinp bp4 samp_en vdd vss sample_switch
xsps vinp bps samp_en vdd vss sample_switch
xsn8 vinn bn8 samp_en vdd vss sample_switch
xsn7 vinn bn7 samp_en vdd vss sample_switch
xsn6 vinn bn6 samp_en vdd vss sample_switch
xsn5 vinn bn5 samp_en vdd vss sample_switch
xsn4 vinn bn4 samp_en vdd vss sample_switch
xsns vinn bns samp_en vdd vss sample_switch

* top plates to vcm
xtp topp vcm top_en vdd vss top_switch
xtn topn vcm top_en vdd vss top_switch
xtlp lsbp vcm top_en vdd vss top_switch
xtln lsbn vcm top_en vdd vss top_switch

* top nodes to each other while tracking, against the memory of a full-scale step
xts topp topn top_en vdd vss top_short

* bottom-plate drivers, p side: up raises the plate
xdp8 bp8 vref vcm up8 mid8 dn8 vdd vss bit_driver
xdp7 bp7 vref vcm up7 mid7 dn7 vdd vss bit_driver
xdp6 bp6 vref vcm up6 mid6 dn6 vdd vss bit_driver
xdp5 bp5 vref vcm up5 mid5 dn5 vdd vss bit_driver
xdp4 bp4 vref vcm up4 mid4 dn4 vdd vss bit_driver
xdp3 bp3 vref vcm up3 mid3 dn3 vdd vss bit_driver
xdp2 bp2 vref vcm up2 mid2 dn2 vdd vss bit_driver
xdp1 bp1 vref vcm up1 mid1 dn1 vdd vss bit_driver
xdp0 bp0 vref vcm up0 mid0 dn0 vdd vss bit_driver
xdps bps vref vcm vss mids vss vdd vss bit_driver

* bottom-plate drivers, n side: up lowers the plate
xdn8 bn8 vref vcm dn8 mid8 up8 vdd vss bit_driver
xdn7 bn7 vref vcm dn7 mid7 up7 vdd vss bit_driver
xdn6 bn6 vref vcm dn6 mid6 up6 vdd vss bit_driver
xdn5 bn5 vref vcm dn5 mid5 up5 vdd vss bit_driver
xdn4 bn4 vref vcm dn4 mid4 up4 vdd vss bit_driver
xdn3 bn3 vref vcm dn3 mid3 up3 vdd vss bit_driver
xdn2 bn2 vref vcm dn2 mid2 up2 vdd vss bit_driver
xdn1 bn1 vref vcm dn1 mid1 up1 vdd vss bit_driver
xdn0 bn0 vref vcm dn0 mid0 up0 vdd vss bit_driver
xdns bns vref vcm vss mids vss vdd vss bit_driver

* comparator: inp on the n side, so a 1 means the input is above the dac level
xcmp topn topp comp_clk comp compb ia ib vdd vss comparator
* half bit on ia once calibrated, which centres the residual of the search
xtrima ia trim5 trim4 trim3 trim2 trim1 trim0 cal_done vdd vss trim_array
xtrimb ib trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 vss vdd vss trim_array

* wire loads
* minimum-width metal3: 65 af/um alone, 257 af/um beside one neighbour, 448 af/um between two;
* metal2 between two neighbours 463 af/um. the array's extraction ends at its pins

* top nodes, 30 um to the comparator and 20 um to the top switches, metal3 between shields
cwtoppc topp vss 13.4f
cwtopps topp vss 8.96f
cwtopnc topn vss 13.4f
cwtopns topn vss 8.96f
* lsb nodes, 10 um to the top switches beside the pins, metal3 with no shield because every
* ff on these nodes moves the lsb segment's weight by about 0.04 lsb
cwlsbp lsbp vss 0.652f
cwlsbn lsbn vss 0.652f

* bottom-plate buses, 30 um to the drivers, metal2 between the neighbouring buses
cwbp8 bp8 vss 13.9f
cwbp7 bp7 vss 13.9f
cwbp6 bp6 vss 13.9f
cwbp5 bp5 vss 13.9f
cwbp4 bp4 vss 13.9f
cwbps bps vss 13.9f
cwbp3 bp3 vss 13.9f
cwbp2 bp2 vss 13.9f
cwbp1 bp1 vss 13.9f
cwbp0 bp0 vss 13.9f
cwbn8 bn8 vss 13.9f
cwbn7 bn7 vss 13.9f
cwbn6 bn6 vss 13.9f
cwbn5 bn5 vss 13.9f
cwbn4 bn4 vss 13.9f
cwbns bns vss 13.9f
cwbn3 bn3 vss 13.9f
cwbn2 bn2 vss 13.9f
cwbn1 bn1 vss 13.9f
cwbn0 bn0 vss 13.9f
* msb-segment buses, 10 um more to the sample switches
cwsbp8 bp8 vss 4.62f
cwsbp7 bp7 vss 4.62f
cwsbp6 bp6 vss 4.62f
cwsbp5 bp5 vss 4.62f
cwsbp4 bp4 vss 4.62f
cwsbps bps vss 4.62f
cwsbn8 bn8 vss 4.62f
cwsbn7 bn7 vss 4.62f
cwsbn6 bn6 vss 4.62f
cwsbn5 bn5 vss 4.62f
cwsbn4 bn4 vss 4.62f
cwsbns bns vss 4.62f

* inputs, 60 um to the six sample switches of each side, metal3 alone
cwvinp vinp vss 3.91f
cwvinn vinn vss 3.91f
* references, 150 um along the drivers, metal3 alone
cwvref vref vss 9.78f
cwvcm vcm vss 9.78f

* control lines from the buffers at the controller, metal3 beside a neighbour in the bundle
* plate controls, 120 um to both drivers of a pair
cwup8 up8 vss 30.8f
cwup7 up7 vss 30.8f
cwup6 up6 vss 30.8f
cwup5 up5 vss 30.8f
cwup4 up4 vss 30.8f
cwup3 up3 vss 30.8f
cwup2 up2 vss 30.8f
cwup1 up1 vss 30.8f
cwup0 up0 vss 30.8f
cwdn8 dn8 vss 30.8f
cwdn7 dn7 vss 30.8f
cwdn6 dn6 vss 30.8f
cwdn5 dn5 vss 30.8f
cwdn4 dn4 vss 30.8f
cwdn3 dn3 vss 30.8f
cwdn2 dn2 vss 30.8f
cwdn1 dn1 vss 30.8f
cwdn0 dn0 vss 30.8f
cwmid8 mid8 vss 30.8f
cwmid7 mid7 vss 30.8f
cwmid6 mid6 vss 30.8f
cwmid5 mid5 vss 30.8f
cwmid4 mid4 vss 30.8f
cwmid3 mid3 vss 30.8f
cwmid2 mid2 vss 30.8f
cwmid1 mid1 vss 30.8f
cwmid0 mid0 vss 30.8f
cwmids mids vss 30.8f
* samp_en 150 um to the sample switches, top_en and comp_clk 250 um past the array
cwsamp samp_en vss 38.5f
cwtop top_en vss 64.1f
cwclk comp_clk vss 64.1f
* trim word 250 um to the trim arrays, comparator output 250 um back to the controller
cwtrim5 trim5 vss 64.1f
cwtrim4 trim4 vss 64.1f
cwtrim3 trim3 vss 64.1f
cwtrim2 trim2 vss 64.1f
cwtrim1 trim1 vss 64.1f
cwtrim0 trim0 vss 64.1f
cwtrimn5 trimn5 vss 64.1f
cwtrimn4 trimn4 vss 64.1f
cwtrimn3 trimn3 vss 64.1f
cwtrimn2 trimn2 vss 64.1f
cwtrimn1 trimn1 vss 64.1f
cwtrimn0 trimn0 vss 64.1f
cwcomp comp vss 64.1f
.ends shale_split
