* hm_bias
