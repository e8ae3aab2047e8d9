signoff sim build/crossings/case/crossings.toml ac hd3 reference --corner ss_cold_rbcb -j 1 --out build/crossings/case/ss_cold_rbcb
