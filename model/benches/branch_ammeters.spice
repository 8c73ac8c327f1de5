* BRANCH AMMETERS
* One between each array output and its cascode source
vx0 X0 Y0 0
vx1 X1 Y1 0
vx2 X2 Y2 0
vx3 X3 Y3 0
vx4 X4 Y4 0
vx5 X5 Y5 0
vx6 X6 Y6 0
vx7 X7 Y7 0
vx8 X8 Y8 0
vx9 X9 Y9 0
vx10 X10 Y10 0
vx11 X11 Y11 0
vx12 X12 Y12 0
