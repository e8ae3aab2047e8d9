* The cells of bench reference
* pga_reference
