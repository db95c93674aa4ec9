* Nothing but comments and control lines
.param w=1
.end
