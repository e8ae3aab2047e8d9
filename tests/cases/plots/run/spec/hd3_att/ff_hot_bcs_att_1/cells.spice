* The cells of bench hd3_att
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
* pga_attenuator
