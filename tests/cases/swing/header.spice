* a header for the deck tests, which only name it
.temp 25
.param vdd=1.2
