* divider; $ROOT stands for the project root
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
