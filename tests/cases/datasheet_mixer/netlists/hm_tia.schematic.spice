* hm_tia
