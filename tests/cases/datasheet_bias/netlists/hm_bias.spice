* hm_bias, extracted by Magic
