* The cells of bench hd3
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
* pga_dcoc
