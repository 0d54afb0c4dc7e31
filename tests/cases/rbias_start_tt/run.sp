* run at tt, 3.3 V, 27 C
tran 1n 3100n
