signoff sim signoff/pga.toml mismatch --corner ff_cold --samples 4 -j 2 --out tests/cases/mismatch200/ff_cold
