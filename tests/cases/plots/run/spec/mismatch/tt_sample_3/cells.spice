* The cells of bench mismatch
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
