* The cells of bench startup
* pga_reference
* pga_bias
