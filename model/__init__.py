"""Python model of the sicchop channel, fed from short block benches at the same corner."""
