Planted-fault patches, each applied by a test or by signoff to a copy of the project. None yet.
