* broken
X1 a 0 no_such_cell
.control
op
echo "gain_db = 1"
.endc
.end
