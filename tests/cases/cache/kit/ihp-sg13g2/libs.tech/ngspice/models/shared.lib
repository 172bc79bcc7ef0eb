* shared models
.include parm.lib
