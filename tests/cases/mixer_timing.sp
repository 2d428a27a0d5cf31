timing of a mixer run, for the measurement tests
.param t_en=4u
.param t_untrimmed=7u
.param t_trimmed=47.5u
.param t_carrier=50.5u
.param t_window=54.5u
.param t_stop=64.5u
.end
