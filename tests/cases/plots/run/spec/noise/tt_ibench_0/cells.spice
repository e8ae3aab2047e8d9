* The cells of bench noise
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
* pga_reference
