# lagoon-steer behavioural model
