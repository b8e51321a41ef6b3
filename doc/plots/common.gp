set terminal @terminal size width,height noenhanced font ",9"
set output output
set title title."\n".run
set grid
