* hm_core, extracted by Magic
