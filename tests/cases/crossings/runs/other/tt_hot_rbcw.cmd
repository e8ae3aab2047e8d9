signoff sim build/crossings/other/crossings.toml bias --corner tt_hot_rbcw -j 1 --out build/crossings/other/tt_hot_rbcw
