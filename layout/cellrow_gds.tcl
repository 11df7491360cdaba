# ONE COLUMN OF THE CELL ROW
# swdrv stands on the unary switch cell, its GP and GN pins on the cell's, as dac_core places them.
load cellsw
select top cell
set switch_top [lindex [box values] 3]

load cellrow_column
box values 0 0 0 0
getcell cellsw child 0 0 parent 0 0
getcell swdrv child 0 0 parent 0 $switch_top
save cellrow_column
gds write cellrow_column.gds
quit -noprompt
