# Nahlo design scripts
