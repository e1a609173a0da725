* gain select, 0 for 12 dB and 1 for 18 dB unless a row sets gsel_level
.param gsel_level=0
vgsel gsel_source 0 {gsel_level * vdd}
rgsel gsel_source gsel {rsrc}
