* The cells of bench ac
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
* pga_dcoc
