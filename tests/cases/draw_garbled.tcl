# Garbled leaf drawing

# Paint a layer that the kit does not have
load garbled -silent
box values 0 0 1um 1um
paint unobtainium
quit -noprompt
