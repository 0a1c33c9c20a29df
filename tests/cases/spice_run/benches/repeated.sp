bench that sets a parameter twice
.param vref=0.5
.param vref=0.6
.end
