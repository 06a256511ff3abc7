* title
V1 a 0 1
.end
