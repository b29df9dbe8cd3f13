Vin a 0 1
Rload a 0 1k
.end
