* The cells of bench attenuation
* pga_stage1, extracted by Magic
* pga_decoder
* pga_bias
* pga_attenuator
