* Wire load, nominal
.param cwire=0.15f
