.param cf_w = 9..1u
