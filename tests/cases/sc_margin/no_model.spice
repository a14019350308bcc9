* margin bench case: a model file that holds no diode model
.param unrelated = 1
