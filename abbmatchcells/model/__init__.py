# Hand model of the ring's period
