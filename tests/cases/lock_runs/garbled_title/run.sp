* lock bench
.temp x
