# Vernier RF reductions
