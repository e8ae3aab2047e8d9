signoff sim signoff/pga.toml mismatch --corner tt --samples 4 -j 2 --out tests/cases/mismatch200/tt
