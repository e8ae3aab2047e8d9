* The cells of bench dcoc
* pga_stage1, extracted by Magic
* pga_bias
* pga_dcoc
