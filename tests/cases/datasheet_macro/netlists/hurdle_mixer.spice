* hurdle_mixer, extracted flat by Magic
