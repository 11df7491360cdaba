load csarray
gds write csarray.gds
quit -noprompt
