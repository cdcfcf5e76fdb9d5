# ngspice ac sweep with two points

`ac lin 2 f1 f2` in ngspice 45 returns a single point at f1, so an index of 1 into any vector of that plot fails with "indexing a scalar". The first C_min run failed this way. The benches use `ac lin 3 f1 f2` and index 0 and 2.
