* garbled
Cw0 pd vss 4.5x-16
