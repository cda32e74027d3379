* run at tt, 1.8 V, -40 C
.temp x
