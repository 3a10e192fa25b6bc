* run at tt, 1.8 V, 27 C
.option seed=1 gmin=1e-16 abstol=1e-16 chgtol=1e-18 reltol=1e-4
