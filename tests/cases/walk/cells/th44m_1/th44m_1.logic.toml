set = "A&B&C&D"
sleep = "SLEEP"
