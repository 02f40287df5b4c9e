* ------------------------------------------------------------------------------
* nitsar.spice    Nitsar top level, blocks wired
* ------------------------------------------------------------------------------

.subckt nitsar AVDD DVDD VSS VREF VINP VINN CLK CK_SAMPLE RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DONE

* ------------------------------------------------------------------------------
* Sampling, DACs and comparator
* ------------------------------------------------------------------------------

XSWITCH VINP VINN TOPP TOPN CK_SAMPLE AVDD VSS nitsar_switch
XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VSS nitsar_dac
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VSS nitsar_dac
XDRVP DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF VSS nitsar_drivers
XDRVN DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF VSS nitsar_drivers
XCOMP TOPP TOPN CKC CMP AVDD VSS nitsar_comparator
XDECAP VREF VSS nitsar_decap

* ------------------------------------------------------------------------------
* SAR logic
* ------------------------------------------------------------------------------

* Kit cells stand as transistors at every logic input and output; the bridges
* sit between them and the logic. nitsar_logic is the d_cosim model of
* rtl/nitsar_sar_core.sv that the testbench defines.

* input buffers
XBUF_CLK CLK_BUF CLK DVDD VSS sg13g2_buf_4
XBUF_CKS CKS_BUF CK_SAMPLE DVDD VSS sg13g2_buf_1
XBUF_RST RST_BUF RST_N DVDD VSS sg13g2_buf_1
XBUF_CMP CMP_BUF CMP DVDD VSS sg13g2_buf_1

ABRIDGE_IN [CLK_BUF CKS_BUF RST_BUF CMP_BUF] [clk_d cks_d rst_d cmp_d] logic_in
ALOGIC [clk_d cks_d rst_d cmp_d] [enable_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d] nitsar_logic
ABRIDGE_OUT [enable_d dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dp6_d dp7_d dp8_d dp9_d dp10_d dp11_d dp12_d dp13_d dp14_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d dn8_d dn9_d dn10_d dn11_d dn12_d dn13_d dn14_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d done_d]
+ [ENABLE_RAW DP0_RAW DP1_RAW DP2_RAW DP3_RAW DP4_RAW DP5_RAW DP6_RAW DP7_RAW DP8_RAW DP9_RAW DP10_RAW DP11_RAW DP12_RAW DP13_RAW DP14_RAW DN0_RAW DN1_RAW DN2_RAW DN3_RAW DN4_RAW DN5_RAW DN6_RAW DN7_RAW DN8_RAW DN9_RAW DN10_RAW DN11_RAW DN12_RAW DN13_RAW DN14_RAW DOUT0_RAW DOUT1_RAW DOUT2_RAW DOUT3_RAW DOUT4_RAW DOUT5_RAW DOUT6_RAW DOUT7_RAW DOUT8_RAW DONE_RAW] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* comparator clock gate
XBUF_EN ENABLE ENABLE_RAW DVDD VSS sg13g2_buf_1
XGATE CKC CLK_BUF ENABLE DVDD VSS sg13g2_lgcp_1

* output buffers
XBUF_DP0 DP0 DP0_RAW DVDD VSS sg13g2_buf_1
XBUF_DP1 DP1 DP1_RAW DVDD VSS sg13g2_buf_1
XBUF_DP2 DP2 DP2_RAW DVDD VSS sg13g2_buf_1
XBUF_DP3 DP3 DP3_RAW DVDD VSS sg13g2_buf_1
XBUF_DP4 DP4 DP4_RAW DVDD VSS sg13g2_buf_1
XBUF_DP5 DP5 DP5_RAW DVDD VSS sg13g2_buf_1
XBUF_DP6 DP6 DP6_RAW DVDD VSS sg13g2_buf_1
XBUF_DP7 DP7 DP7_RAW DVDD VSS sg13g2_buf_1
XBUF_DP8 DP8 DP8_RAW DVDD VSS sg13g2_buf_1
XBUF_DP9 DP9 DP9_RAW DVDD VSS sg13g2_buf_1
XBUF_DP10 DP10 DP10_RAW DVDD VSS sg13g2_buf_1
XBUF_DP11 DP11 DP11_RAW DVDD VSS sg13g2_buf_1
XBUF_DP12 DP12 DP12_RAW DVDD VSS sg13g2_buf_1
XBUF_DP13 DP13 DP13_RAW DVDD VSS sg13g2_buf_1
XBUF_DP14 DP14 DP14_RAW DVDD VSS sg13g2_buf_1
XBUF_DN0 DN0 DN0_RAW DVDD VSS sg13g2_buf_1
XBUF_DN1 DN1 DN1_RAW DVDD VSS sg13g2_buf_1
XBUF_DN2 DN2 DN2_RAW DVDD VSS sg13g2_buf_1
XBUF_DN3 DN3 DN3_RAW DVDD VSS sg13g2_buf_1
XBUF_DN4 DN4 DN4_RAW DVDD VSS sg13g2_buf_1
XBUF_DN5 DN5 DN5_RAW DVDD VSS sg13g2_buf_1
XBUF_DN6 DN6 DN6_RAW DVDD VSS sg13g2_buf_1
XBUF_DN7 DN7 DN7_RAW DVDD VSS sg13g2_buf_1
XBUF_DN8 DN8 DN8_RAW DVDD VSS sg13g2_buf_1
XBUF_DN9 DN9 DN9_RAW DVDD VSS sg13g2_buf_1
XBUF_DN10 DN10 DN10_RAW DVDD VSS sg13g2_buf_1
XBUF_DN11 DN11 DN11_RAW DVDD VSS sg13g2_buf_1
XBUF_DN12 DN12 DN12_RAW DVDD VSS sg13g2_buf_1
XBUF_DN13 DN13 DN13_RAW DVDD VSS sg13g2_buf_1
XBUF_DN14 DN14 DN14_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT0 DOUT0 DOUT0_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT1 DOUT1 DOUT1_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT2 DOUT2 DOUT2_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT3 DOUT3 DOUT3_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT4 DOUT4 DOUT4_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT5 DOUT5 DOUT5_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT6 DOUT6 DOUT6_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT7 DOUT7 DOUT7_RAW DVDD VSS sg13g2_buf_1
XBUF_DOUT8 DOUT8 DOUT8_RAW DVDD VSS sg13g2_buf_1
XBUF_DONE DONE DONE_RAW DVDD VSS sg13g2_buf_1

.ends nitsar

