* t
.end
