* Deck that loads a file that does not exist
.include "{{path}}"
Vin a 0 1
Rload a 0 1k

.control
op
.endc
.end
