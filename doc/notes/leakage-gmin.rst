Leakage decks read gmin
=======================

ngspice's default gmin of 1e-12 S puts about 1 pA across every junction, which is as large as
the real switch leakage we are trying to bound. The leakage decks of sar/switches.py now set
gmin to 1e-15. The injection deck also started its node away from the driven far side and read
the settling as injected charge. It now starts at the far-side level.
