signoff sim build/crossings/case/crossings.toml ac --at ibench=0 --corner tt_hot_rbcw -j 1 --out build/crossings/case/ibench_0/tt_hot_rbcw
