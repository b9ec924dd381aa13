set = "(A&C)|(B&C)|(A&D)|(B&D)"
