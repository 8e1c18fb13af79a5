* bias fixture: a model header that loads no models
.temp 27
