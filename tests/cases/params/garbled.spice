.param cf_w = 9
cf_w 9
