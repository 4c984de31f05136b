* stack: the driver in its fixture
xdrv a b c
+ d e drv
.end
