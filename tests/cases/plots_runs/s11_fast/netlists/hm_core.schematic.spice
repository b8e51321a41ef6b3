* hm_core
