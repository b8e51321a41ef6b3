* hm_bleed
