# Block benches and sweeps outside CI, with their records in docs/; included by the top Makefile.
