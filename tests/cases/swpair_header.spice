* stand-in for signoff's header: the supply parameter alone
.param vdd=1.2
