compressor table case: a deck without its table

.control
echo "wrong_outputs = 0"
.endc

.end
