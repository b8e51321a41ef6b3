[[spec]]
name = "a"
about = "unterminated
