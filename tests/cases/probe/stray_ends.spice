* An .ends that closes nothing
.ends amp
