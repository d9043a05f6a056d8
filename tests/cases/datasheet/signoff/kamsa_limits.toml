# A hand-written case of the locked limits' shape: a few of the column's rows.
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "t_decide"
figure = "path.t_dec_ns"
max = 3.0
unit = "ns"
about = "Decision time from strobe for a 3 mV input, worst read"

[[spec]]
name = "psrr"
figure = "offset.psrr_db"
min = 40
unit = "dB"
samples = 5
about = "Rejection from DC supply to input-referred offset"

[[spec]]
name = "offset_raw"
figure = "offset.vos_raw_mv"
stretch = true
unit = "mV"
about = "Offset before trim (reported; no limit)"

[[spec]]
name = "model_match"
figure = "model.err_mv"
max = 0.3
unit = "mV"
about = "Model against transistors"

[[spec]]
name = "noise"
figure = "noise.vn_rms_mv"
max = 0.3
stretch = true
unit = "mV"
about = "Input-referred noise, an estimate from .noise"
