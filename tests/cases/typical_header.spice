* ------------------------------------------------------------------------------
* typical_header.spice    corner settings for the behavioural cases
* ------------------------------------------------------------------------------
.temp 27
.param vdd=1.8 vref=0.6 fclk=10e6 vrail=1.0
