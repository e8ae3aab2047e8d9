signoff sim build/crossings/case/crossings.toml dcoc --corner tt_hot_rbcw -j 1 --out build/crossings/case/dcoc/tt_hot_rbcw
