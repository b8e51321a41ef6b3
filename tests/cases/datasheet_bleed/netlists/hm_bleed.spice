* hm_bleed, extracted by Magic
