* hm_tia, extracted by Magic
