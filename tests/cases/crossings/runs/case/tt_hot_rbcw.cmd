signoff sim build/crossings/case/crossings.toml ac hd3 reference --corner tt_hot_rbcw -j 1 --out build/crossings/case/tt_hot_rbcw
